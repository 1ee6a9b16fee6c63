# LEF views written by scripts/lef.tcl
source [file join [file dirname [info script]] common.tcl]

# Run the LEF script in Magic and return its exit status
proc write_lef {build paths} {
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(NAKPRIM_BUILD) $build
    set ::env(NAKPRIM_LAYOUTS) $paths
    set script [file join $::root scripts lef.tcl]
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script >& [file join $build lef.log]} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error $message
        }
        return $status
    }
    return 0
}

proc layout_size {path} {
    set layout [nakprim::read_mag $path]
    set x1 inf; set y1 inf; set x2 -inf; set y2 -inf
    dict for {layer rects} [dict get $layout rects] {
        if {$layer eq "checkpaint"} {
            continue
        }
        foreach rect $rects {
            lassign $rect a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    set unit [dict get $layout unit_um]
    format "%.3f BY %.3f" [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]
}

# Sample cell
if {[testConstraint magic]} {
    set build [file join $scratch lef]
    file mkdir $build
    set source [cell_file lef_sample [base_composite]]
    draw $build $source
    set layout [file join $build mag lef_sample.mag]
    set lef_status [write_lef $build $layout]
    set lef [read_file [file join $build lef lef_sample.lef]]
}

test lef-written "the script exits 0 on a built layout" -constraints magic -body {
    set lef_status
} -result 0

test lef-macro "the LEF holds one MACRO of the cell's name" -constraints magic -body {
    regexp -all -inline -line {^MACRO \S+$} $lef
} -result {{MACRO lef_sample}}

test lef-size "the SIZE is the layout's bounding box" -constraints magic -body {
    regexp -line {^\s*SIZE (\S+ BY \S+) ;$} $lef - size
    expr {$size eq [layout_size $layout] ? "equal" : "$size against [layout_size $layout]"}
} -result equal

test lef-pins "one PIN for each port of the generated netlist" -constraints magic -body {
    set netlist [nakprim::netlist [nakprim::read_cell $source] $source]
    regexp -line {^\.subckt \S+ (.*)$} $netlist - ports
    set pins [lmap {- pin} [regexp -all -inline -line {^\s*PIN (\S+)$} $lef] {set pin}]
    list [llength $pins] [expr {[lsort $pins] eq [lsort $ports] ? "same" : "$pins against $ports"}]
} -result {5 same}

test lef-missing "a missing layout fails and writes no LEF" -constraints magic -body {
    set build [file join $scratch lef_missing]
    file mkdir $build
    set status [write_lef $build [file join $build mag nothing.mag]]
    list [expr {$status != 0}] [file exists [file join $build lef nothing.lef]]
} -result {1 0}

file delete -force $scratch
cleanupTests
