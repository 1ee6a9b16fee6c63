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

# Layouts, with one cache so that a subcell is read once
set cache [dict create]
foreach path $layouts {
    set name [file rootname [file tail $path]]
    if {[catch {nakprim::check_layout $path cache} result]} {
        puts "check: $result"
        incr failures
        continue
    }
    foreach finding [dict get $result findings] {
        puts "check: $finding"
        incr failures
    }
    if {[llength [dict get $result findings]]} {
        continue
    }
    set subcells [llength [dict get $result subcells]]
    if {$subcells} {
        puts "check: $name: $subcells subcells checked and passed, [dict get $result rings] closed rings and [dict get $result rows] rows of its own"
    } else {
        puts "check: $name: [dict get $result rings] closed rings, [dict get $result rows] rows with dummies at both ends"
    }
}

# Extracted views, each top with the parts that it includes
set tops [lsort [glob -nocomplain [file join $build pex nakprim_*.spice]]]
set tops [lsearch -all -inline -regexp -not $tops {_(devices|wiring)_[^/]*$}]
if {![llength $tops]} {
    puts "check: no extracted view in $build/pex"
    incr failures
}
foreach path $tops {
    foreach finding [nakprim::check_includes $path] {
        puts "check: $finding"
        incr failures
    }
}

# Built file sizes
set files {}
foreach folder {mag gds netlist lef pex osdi datasheet} {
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
