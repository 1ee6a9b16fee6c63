# Write the symbol netlist of each cell file given
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require nakprim

lassign $argv build
set status 0
file mkdir [file join $build netlist]
foreach path [lrange $argv 1 end] {
    if {[catch {
        set cell [nakprim::read_cell $path]
        set handle [open [file join $build netlist [dict get $cell name].spice] w]
        puts -nonewline $handle [nakprim::netlist $cell $path]
        close $handle
    } message]} {
        puts stderr $message
        set status 1
    }
}
exit $status
