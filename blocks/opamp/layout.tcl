# Assembly of nakprim_opamp from its primitive cells, inside Magic
lappend auto_path [file normalize [file join [file dirname [info script]] .. ..]]
package require nakprim

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set build [file normalize $env(NAKPRIM_BUILD)]
set name nakprim_opamp

proc fail {message} {
    puts stderr "layout: $message"
    quit -noprompt
}

# Placement and routing
if {[catch {
    set spec [nakprim::read_dict [file join $here placement.tcl] placement]
    set cells {}
    foreach cell [lsort -unique [lmap {instance entry} [dict get $spec instances] {dict get $entry cell}]] {
        lappend cells [nakprim::read_cell [file join $root cells $cell.tcl]]
    }
    set block [nakprim::assemble $spec $cells]
} message]} {
    fail $message
}
if {[llength [dict get $block findings]]} {
    fail "routing findings:\n[join [dict get $block findings] \n]"
}

# Magic writes a cell under the path it was saved as, so save from its folder.
cd [file join $build mag]
foreach cell $cells {
    if {![file isfile [dict get $cell name].mag]} {
        fail "no layout [dict get $cell name].mag in [pwd]"
    }
}
load $name -silent
select top cell
erase *
dict for {instance entry} [dict get $block instances] {
    set orientation [expr {[dict get $entry orient] eq "v" ? "v" : ""}]
    box values 0 0 0 0
    getcell [dict get $entry cell] {*}$orientation child 0 0 parent \
        [nakprim::um [dict get $entry x]] [nakprim::um [dict get $entry y]]
    identify $instance
}
nakprim::paint_shapes [dict get $block shapes]
select clear
save $name

# The full stream goes to a scratch file, and scripts/gds_top.py keeps the top cell alone.
gds write [file join $build gds $name.full.gds]
quit -noprompt
