# Ring and dummy check and file sizes over a build folder
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require nakprim

lassign $argv build
set failures 0
set layouts [lsort [glob -nocomplain [file join $build mag *.mag]]]
if {![llength $layouts]} {
    puts "check: no layout in $build/mag"
    exit 1
}

# Layouts
foreach path $layouts {
    set name [file rootname [file tail $path]]
    if {[catch {nakprim::check_layout $path} findings]} {
        set findings [list $findings]
    }
    foreach finding $findings {
        puts "check: $finding"
        incr failures
    }
    if {![llength $findings]} {
        set layout [nakprim::read_mag $path]
        set rings [llength [nakprim::markers $layout nakprim_ring]]
        set rows [llength [nakprim::markers $layout nakprim_row]]
        puts "check: $name: $rings closed rings, $rows rows with dummies at both ends"
    }
}

# Built file sizes
set files {}
foreach folder {mag gds netlist lef} {
    lappend files {*}[glob -nocomplain -type f [file join $build $folder *]]
}
foreach path [lsort $files] {
    set finding [nakprim::check_size $path]
    if {$finding ne ""} {
        puts "check: $finding"
        incr failures
    }
}
puts "check: [llength $layouts] layouts and [llength $files] built files, $failures failures"
exit [expr {$failures > 0}]
