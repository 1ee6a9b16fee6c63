# Geometry of the primitives, as lists of shapes in nanometres
#
# A shape is {paint TYPE x1 y1 x2 y2} or {label TEXT TYPE x1 y1 x2 y2 PORT}.
# Markers for the ring and dummy check are labels on Magic's comment type,
# which is never written to GDS.

namespace eval ::nakprim {}

proc ::nakprim::rule {name} {
    expr {round([dict get $::nakprim::kit::rules $name] * 1000)}
}

proc ::nakprim::nm {um} {
    expr {round($um * 1000)}
}

# Half a length, kept on the 5 nm grid
proc ::nakprim::half {length} {
    expr {($length / 10) * 5}
}

proc ::nakprim::bbox {shapes} {
    set x1 inf; set y1 inf; set x2 -inf; set y2 -inf
    foreach shape $shapes {
        lassign [lrange $shape end-3 end] a b c d
        if {[lindex $shape 0] eq "label"} {
            lassign [lrange $shape 3 6] a b c d
        }
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# Offsets of squares of a given size spread evenly over a length, at least
# one pitch apart, the first at 0 and the last at the far end
proc ::nakprim::spread {length size pitch} {
    set count [expr {max(1, ($length - $size) / $pitch + 1)}]
    if {$count == 1} {
        return [list [half [expr {$length - $size}]]]
    }
    set offsets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend offsets [expr {(($length - $size) * $k / ($count - 1) / 5) * 5}]
    }
    return $offsets
}

# Extents of a row beyond its diffusion, above (source side) and below (gate side)
proc ::nakprim::row_reach {info} {
    expr {[rule [dict get $info contact_space]] + [rule licon.1] + [rule licon.8a]}
}

# Device row
#
# The row is one diffusion strip crossed by fingers at a fixed pitch. Regions
# at the row ends and between dummies are on the source net, so that every
# dummy has gate, source and drain on one net. Sources strap above the row
# and drains below it, with the gate bus and its pin below as well.
proc ::nakprim::row {x0 y0 w l fingers dummies info} {
    set licon [rule licon.1]
    set region [expr {2 * [rule licon.11] + $licon}]
    set pitch [expr {$l + $region}]
    set gates [expr {$fingers + 2 * $dummies}]
    set x_end [expr {$x0 + $gates * $pitch + $region}]
    set top [expr {$y0 + $w}]
    set gate_type [dict get $info gate]
    set diff [dict get $info diff]
    set contact [dict get $info contact]

    set li_over [rule li.5]
    set m1_over [rule m1.4]
    set m1_end [rule m1.5]
    set pad_half [half [expr {max($l, $licon + 2 * [rule licon.8])}]]
    set l_half [half $l]
    set reach [row_reach $info]
    set contact_pitch [rule row.contact_pitch]
    set contact_space [rule [dict get $info contact_space]]
    set shapes {}

    # Diffusion and fingers
    lappend shapes [list paint $diff $x0 $y0 $x_end $top]
    for {set j 0} {$j < $gates} {incr j} {
        set xg [expr {$x0 + $j * $pitch + $region}]
        if {$j < $dummies || $j >= $dummies + $fingers} {
            lappend shapes [list paint poly $xg [expr {$y0 - [rule poly.8]}] [expr {$xg + $l}] [expr {$top + $reach}]]
        } else {
            lappend shapes [list paint poly $xg [expr {$y0 - $reach}] [expr {$xg + $l}] [expr {$top + [rule poly.8]}]]
        }
        lappend shapes [list paint $gate_type $xg $y0 [expr {$xg + $l}] $top]
    }

    # Source and drain columns
    set columns {s {} d {}}
    for {set i 0} {$i <= $gates} {incr i} {
        set k [expr {$i - $dummies}]
        set net [expr {($k > 0 && $k < $fingers && $k % 2) ? "d" : "s"}]
        set cx [expr {$x0 + $i * $pitch + [rule licon.11]}]
        set li_top [expr {$top - [rule licon.5c] + $li_over}]
        if {$i <= $dummies || $i >= $dummies + $fingers} {
            set li_top [expr {$top + $reach}]
        }
        lappend shapes [list paint locali $cx [expr {$y0 + [rule licon.5c] - $li_over}] [expr {$cx + $licon}] $li_top]
        foreach offset [spread [expr {$w - 2 * [rule licon.5c]}] $licon $contact_pitch] {
            set cy [expr {$y0 + [rule licon.5c] + $offset}]
            lappend shapes [list paint $contact $cx $cy [expr {$cx + $licon}] [expr {$cy + $licon}]]
            lappend shapes [list paint viali $cx $cy [expr {$cx + $licon}] [expr {$cy + $licon}]]
        }
        dict lappend columns $net [list [expr {$cx - $m1_over}] [expr {$cx + $licon + $m1_over}]]
    }

    # Dummy gate ties
    foreach side [list 0 [expr {$dummies + $fingers}]] {
        set first_gate [expr {$x0 + $side * $pitch + $region}]
        set last_gate [expr {$first_gate + ($dummies - 1) * $pitch + $l}]
        set bar_x1 [expr {$first_gate + $l_half - $pad_half}]
        set bar_x2 [expr {$last_gate - $l_half + $pad_half}]
        set contact_y [expr {$top + $contact_space}]
        lappend shapes [list paint poly $bar_x1 [expr {$contact_y - [rule licon.8a]}] $bar_x2 [expr {$top + $reach}]]
        set li_x1 [expr {$x0 + $side * $pitch + [rule licon.11]}]
        set li_x2 [expr {$li_x1 + $dummies * $pitch + $licon}]
        lappend shapes [list paint locali $li_x1 [expr {$contact_y - $li_over}] $li_x2 [expr {$top + $reach}]]
        for {set j 0} {$j < $dummies} {incr j} {
            set cx [expr {$first_gate + $j * $pitch + $l_half - $licon / 2}]
            lappend shapes [list paint pc $cx $contact_y [expr {$cx + $licon}] [expr {$contact_y + $licon}]]
        }
    }

    # Gate bus and pin
    set first_gate [expr {$x0 + $dummies * $pitch + $region}]
    set last_gate [expr {$first_gate + ($fingers - 1) * $pitch + $l}]
    set contact_y2 [expr {$y0 - $contact_space}]
    set contact_y1 [expr {$contact_y2 - $licon}]
    set bus_x1 [expr {$first_gate + $l_half - $pad_half}]
    set bus_x2 [expr {$last_gate - $l_half + $pad_half}]
    lappend shapes [list paint poly $bus_x1 [expr {$y0 - $reach}] $bus_x2 [expr {$contact_y2 + [rule licon.8a]}]]
    for {set j 0} {$j < $fingers} {incr j} {
        set cx [expr {$first_gate + $j * $pitch + $l_half - $licon / 2}]
        lappend shapes [list paint pc $cx $contact_y1 [expr {$cx + $licon}] $contact_y2]
    }
    set pin_x2 [expr {$x0 - [rule li.3] - $m1_end - $licon}]
    set pin_x1 [expr {$pin_x2 - $licon}]
    set bus_li_x2 [expr {$last_gate - $l_half + $licon / 2 + $li_over}]
    lappend shapes [list paint locali $pin_x1 $contact_y1 $bus_li_x2 $contact_y2]
    lappend shapes [list paint viali $pin_x1 $contact_y1 $pin_x2 $contact_y2]
    set gate_pin [list [expr {$pin_x1 - $m1_end}] [expr {$contact_y1 - $m1_over}] [expr {$pin_x2 + $m1_end}] [expr {$contact_y2 + $m1_over}]]
    lappend shapes [list paint metal1 {*}$gate_pin]

    # Straps
    set strap [expr {$licon + 2 * [rule licon.5c]}]
    set gap [rule m1.2]
    set pins [dict create g $gate_pin]
    foreach net {s d} {
        set cols [dict get $columns $net]
        set sx1 [lindex $cols 0 0]
        set sx2 [lindex $cols end 1]
        if {$net eq "s"} {
            set sy1 [expr {$top + $gap}]
            set sy2 [expr {$sy1 + $strap}]
            set cy1 $y0
            set cy2 $sy2
        } else {
            set sy2 [expr {$y0 - $gap}]
            set sy1 [expr {$sy2 - $strap}]
            set cy1 $sy1
            set cy2 $top
        }
        foreach col $cols {
            lappend shapes [list paint metal1 [lindex $col 0] $cy1 [lindex $col 1] $cy2]
        }
        lappend shapes [list paint metal1 $sx1 $sy1 $sx2 $sy2]
        dict set pins $net [list $sx1 $sy1 $sx2 $sy2]
    }

    # Active fingers marker
    lappend shapes [list label nakprim_row comment $first_gate $y0 $last_gate $top 0]

    dict create shapes $shapes pins $pins reach_below $reach reach_above $reach
}

# Guard ring
#
# A closed annulus of tap with local interconnect and metal1 over it. Its
# contacts are spaced along each side to keep the cut-by-cut GDS small.
proc ::nakprim::ring {inner tap_type label} {
    lassign $inner ix1 iy1 ix2 iy2
    set tap [dict get $::nakprim::kit::taps $tap_type]
    set licon [rule licon.1]
    set width [expr {$licon + 2 * [rule licon.5c]}]
    set li_width $licon
    set m1_width [expr {$licon + 2 * [rule m1.4]}]
    set pitch [rule ring.contact_pitch]

    # Contacts at a horizontal side's ends keep the li.5 enclosure
    set end_inset [expr {[rule li.5] + [rule licon.5c]}]
    set ox1 [expr {$ix1 - $width}]
    set oy1 [expr {$iy1 - $width}]
    set ox2 [expr {$ix2 + $width}]
    set oy2 [expr {$iy2 + $width}]
    set shapes {}

    set well [dict get $tap well]
    if {$well ne ""} {
        set grow [rule difftap.10]
        lappend shapes [list paint $well [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]]
    }

    # Sides: bottom, top, left, right
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] \
        [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] \
        [list $ix2 $iy1 $ox2 $iy2]]
    set index 0
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        set horizontal [expr {$index < 2}]
        lappend shapes [list paint [dict get $tap diff] $x1 $y1 $x2 $y2]
        set inset_li [expr {($width - $li_width) / 2}]
        set inset_m1 [expr {($width - $m1_width) / 2}]
        if {$horizontal} {
            lappend shapes [list paint locali $x1 [expr {$y1 + $inset_li}] $x2 [expr {$y2 - $inset_li}]]
            lappend shapes [list paint metal1 $x1 [expr {$y1 + $inset_m1}] $x2 [expr {$y2 - $inset_m1}]]
            set length [expr {$x2 - $x1 - 2 * $end_inset}]
        } else {
            lappend shapes [list paint locali [expr {$x1 + $inset_li}] [expr {$y1 - $width}] [expr {$x2 - $inset_li}] [expr {$y2 + $width}]]
            lappend shapes [list paint metal1 [expr {$x1 + $inset_m1}] [expr {$y1 - $width}] [expr {$x2 - $inset_m1}] [expr {$y2 + $width}]]
            set length [expr {$y2 - $y1 - 2 * $licon}]
        }

        # Contacts along the side
        foreach offset [spread $length $licon $pitch] {
            if {$horizontal} {
                set cx [expr {$x1 + $end_inset + $offset}]
                set cy [expr {$y1 + [rule licon.5c]}]
            } else {
                set cx [expr {$x1 + [rule licon.5c]}]
                set cy [expr {$y1 + $licon + $offset}]
            }
            lappend shapes [list paint [dict get $tap contact] $cx $cy [expr {$cx + $licon}] [expr {$cy + $licon}]]
            lappend shapes [list paint viali $cx $cy [expr {$cx + $licon}] [expr {$cy + $licon}]]
        }
        incr index
    }

    lappend shapes [list label $label metal1 [expr {$ox1 + $inset_m1}] [expr {$oy1 + $inset_m1}] \
        [expr {$ox2 - $inset_m1}] [expr {$oy1 + $inset_m1 + $m1_width}] 1]
    lappend shapes [list label nakprim_ring comment $ix1 $iy1 $ix2 $iy2 0]
    return $shapes
}

# Primitives
proc ::nakprim::guard_ring_shapes {cell} {
    set tap [dict get $::nakprim::kit::taps [dict get $cell ring]]
    set inner [list 0 0 [nm [dict get $cell width]] [nm [dict get $cell height]]]
    ring $inner [dict get $cell ring] [dict get $tap net]
}

# Composite pair: the upper device's row at the bottom, the lower device's row
# above it, so that the upper source strap and the lower drain strap face each
# other and merge into the internal node X.
proc ::nakprim::composite_pair_shapes {cell} {
    set info [dict get $::nakprim::kit::devices [dict get $cell device]]
    set dummies [dict get $cell dummies]
    set rows {}
    set y 0
    foreach part {upper lower} {
        set device [dict get $cell $part]
        set w [nm [dict get $device w]]
        set fingers [expr {[dict get $device fingers] * [dict get $device m]}]
        set row [row 0 $y $w [nm [dict get $device l]] $fingers $dummies $info]
        dict set rows $part $row
        set y [expr {$y + $w + [dict get $row reach_above] + [rule poly.2] + [dict get $row reach_below]}]
    }
    set upper [dict get $rows upper]
    set lower [dict get $rows lower]
    set shapes [concat [dict get $upper shapes] [dict get $lower shapes]]

    # Internal node
    lassign [dict get $upper pins s] ax1 ay1 ax2 ay2
    lassign [dict get $lower pins d] bx1 by1 bx2 by2
    lappend shapes [list paint metal1 [expr {min($ax1, $bx1)}] $ay1 [expr {max($ax2, $bx2)}] $by2]
    set internal [list [expr {min($ax1, $bx1)}] $ay1 [expr {max($ax2, $bx2)}] $by2]

    # Gates joined
    lassign [dict get $upper pins g] gx1 gy1 gx2 gy2
    lassign [dict get $lower pins g] hx1 hy1 hx2 hy2
    lappend shapes [list paint metal1 $gx1 $gy1 $gx2 $hy2]

    # Ports
    set nets_upper [dict get $cell upper nets]
    set nets_lower [dict get $cell lower nets]
    lappend shapes [list label [dict get $nets_upper d] metal1 {*}[dict get $upper pins d] 1]
    lappend shapes [list label [dict get $nets_lower g] metal1 $gx1 $gy1 $gx2 $hy2 1]
    lappend shapes [list label [dict get $nets_lower d] metal1 {*}$internal 1]
    lappend shapes [list label [dict get $nets_lower s] metal1 {*}[dict get $lower pins s] 1]

    # Ring around everything drawn
    set clearance [rule ring.clearance]
    lassign [bbox $shapes] x1 y1 x2 y2
    set inner [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
    set tap [dict get $::nakprim::kit::taps [dict get $cell ring]]
    set ring_shapes [ring $inner [dict get $cell ring] [dict get $tap net]]
    concat $ring_shapes $shapes
}

proc ::nakprim::shapes {cell} {
    [dict get $cell primitive]_shapes $cell
}
