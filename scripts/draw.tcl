# Draw the cells named in NAKPRIM_CELLS, inside Magic
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require nakprim

set status 0
foreach path $env(NAKPRIM_CELLS) {
    if {[catch {nakprim::draw_cell [nakprim::read_cell $path] $env(NAKPRIM_BUILD)} message]} {
        puts stderr $message
        set status 1
    }
}
quit -noprompt
