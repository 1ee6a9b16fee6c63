# Painting in Magic

namespace eval ::nakprim {}

proc ::nakprim::um {nm} {
    format %.3fum [expr {$nm / 1000.0}]
}

proc ::nakprim::paint_shapes {shapes} {
    foreach shape $shapes {
        switch -- [lindex $shape 0] {
            paint {
                lassign $shape - type x1 y1 x2 y2
                box values [um $x1] [um $y1] [um $x2] [um $y2]
                paint $type
            }
            label {
                lassign $shape - text type x1 y1 x2 y2 port
                box values [um $x1] [um $y1] [um $x2] [um $y2]
                label $text c $type
                if {$port} {
                    port make
                }
            }
            default {
                error "nakprim: unknown shape '[lindex $shape 0]'"
            }
        }
    }
}

# Draw one cell dict into build/mag and build/gds
proc ::nakprim::draw_cell {cell build} {
    set name [dict get $cell name]
    set shapes [shapes $cell]
    file mkdir [file join $build mag] [file join $build gds]
    set here [pwd]

    # Magic writes a cell under the path it was saved as, so save from its folder.
    cd [file join $build mag]
    load $name -silent
    select top cell
    erase *
    paint_shapes $shapes
    select clear
    save $name
    gds write [file join .. gds $name.gds]
    cd $here
}

proc ::nakprim::shapes {cell} {
    [dict get $cell primitive]_shapes $cell
}
