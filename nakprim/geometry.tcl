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

# Extent below a row whose gates take the given number of contact levels
proc ::nakprim::row_reach_below {info levels} {
    expr {[rule [dict get $info contact_space]] + [rule licon.1] + [rule licon.8a] + ($levels - 1) * [rule gate.level_pitch]}
}

# Device row
#
# A row is one diffusion strip crossed by fingers at a fixed pitch. Fingers
# come in units of two that share a drain, so every region between units and
# at the row ends is on the source net, and every dummy has gate, source and
# drain on one net. Sources strap above the row. The drains of the row's first
# device strap below it on metal1, and each further device gets a metal2 strap
# across the row, reached through a via on its drain columns. Gates are
# contacted below the row, one contact level for each gate net.
#
# units lists the device of each unit. plan holds, for each device, its gate
# level, its gate column (the pin's place left of the row, shared by every
# row that carries the same gate net) and its drain strap (0 for metal1
# below, k for the k-th metal2 strap).
proc ::nakprim::row {x0 y0 w l units dummies info plan} {
    set licon [rule licon.1]
    set region [expr {2 * [rule licon.11] + $licon}]
    set pitch [expr {$l + $region}]
    set fingers [expr {2 * [llength $units]}]
    set gates [expr {$fingers + 2 * $dummies}]
    set x_end [expr {$x0 + $gates * $pitch + $region}]
    set top [expr {$y0 + $w}]
    set gate_type [dict get $info gate]
    set diff [dict get $info diff]
    set contact [dict get $info contact]

    set li_over [rule li.5]
    set m1_over [rule m1.4]
    set pad_half [half [expr {max($l, $licon + 2 * [rule licon.8])}]]
    set l_half [half $l]
    set reach [row_reach $info]
    set contact_space [rule [dict get $info contact_space]]
    set levels [expr {[lindex [lsort -integer [dict values [dict get $plan level]]] end] + 1}]
    set straps [lindex [lsort -integer [dict values [dict get $plan strap]]] end]
    set shapes {}

    # Contact places along a column, and the gaps that hold the metal2 vias
    set offsets [column_contacts $w $straps]
    set via_y {}
    for {set k 0} {$k < $straps} {incr k} {
        set low [expr {$y0 + [rule licon.5c] + [lindex $offsets $k] + $licon}]
        set high [expr {$y0 + [rule licon.5c] + [lindex $offsets $k+1]}]
        lappend via_y [expr {$low + [half [expr {$high - $low - [rule via.area]}]]}]
    }

    # Diffusion and fingers
    lappend shapes [list paint $diff $x0 $y0 $x_end $top]
    set finger_places {}
    for {set j 0} {$j < $gates} {incr j} {
        set xg [expr {$x0 + $j * $pitch + $region}]
        set f [expr {$j - $dummies}]
        if {$f < 0 || $f >= $fingers} {
            lappend shapes [list paint poly $xg [expr {$y0 - [rule poly.8]}] [expr {$xg + $l}] [expr {$top + $reach}]]
        } else {
            set device [lindex $units [expr {$f / 2}]]
            set level [dict get $plan level $device]
            set bottom [expr {$y0 - $contact_space - $licon - $level * [rule gate.level_pitch] - [rule licon.8a]}]
            lappend shapes [list paint poly $xg $bottom [expr {$xg + $l}] [expr {$top + [rule poly.8]}]]
            lappend finger_places [list $device $xg $level]
            lappend shapes [list label "nakprim_part:$device" comment $xg $y0 [expr {$xg + $l}] $top 0]
        }
        lappend shapes [list paint $gate_type $xg $y0 [expr {$xg + $l}] $top]
    }

    # Source and drain columns
    set columns [dict create s {}]
    for {set i 0} {$i <= $gates} {incr i} {
        set k [expr {$i - $dummies}]
        set net s
        if {$k > 0 && $k < $fingers && $k % 2} {
            set net [lindex $units [expr {($k - 1) / 2}]]
        }
        set cx [expr {$x0 + $i * $pitch + [rule licon.11]}]
        set li_top [expr {$top - [rule licon.5c] + $li_over}]
        if {$i <= $dummies || $i >= $dummies + $fingers} {
            set li_top [expr {$top + $reach}]
        }
        lappend shapes [list paint locali $cx [expr {$y0 + [rule licon.5c] - $li_over}] [expr {$cx + $licon}] $li_top]
        foreach offset $offsets {
            set cy [expr {$y0 + [rule licon.5c] + $offset}]
            lappend shapes [list paint $contact $cx $cy [expr {$cx + $licon}] [expr {$cy + $licon}]]
            lappend shapes [list paint viali $cx $cy [expr {$cx + $licon}] [expr {$cy + $licon}]]
        }
        dict lappend columns $net $cx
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

    # Gate contacts, one level for each gate net
    set pins [dict create gate {} drain {}]
    for {set level 0} {$level < $levels} {incr level} {
        set y2 [expr {$y0 - $contact_space - $level * [rule gate.level_pitch]}]
        set y1 [expr {$y2 - $licon}]
        set run {}
        set runs {}
        set previous -1
        set owner ""
        foreach place $finger_places {
            lassign $place device xg finger_level
            if {$finger_level != $level} {
                continue
            }
            set owner $device
            set cx [expr {$xg + $l_half - $licon / 2}]
            lappend shapes [list paint pc $cx $y1 [expr {$cx + $licon}] $y2]
            set index [expr {($xg - $x0 - $region) / $pitch}]
            if {$index != $previous + 1 && [llength $run]} {
                lappend runs $run
                set run {}
            }
            lappend run $xg
            set previous $index
        }
        lappend runs $run
        foreach run $runs {
            set bar_x1 [expr {[lindex $run 0] + $l_half - $pad_half}]
            set bar_x2 [expr {[lindex $run end] + $l_half + $pad_half}]
            lappend shapes [list paint poly $bar_x1 [expr {$y1 - [rule licon.8a]}] $bar_x2 [expr {$y2 + [rule licon.8a]}]]
        }
        set last [expr {[lindex $runs end end] + $l_half + $licon / 2 + $li_over}]
        set column [dict get $plan column $owner]
        set pin [gate_pin $x0 $column $y1 $y2]
        lappend shapes [list paint locali [dict get $pin x] $y1 $last $y2] {*}[dict get $pin shapes]
        foreach device [dict keys [dict get $plan level]] {
            if {[dict get $plan level $device] == $level} {
                dict set pins gate $device [dict get $pin pad]
            }
        }
    }

    # Straps, each across the whole row
    set strap [expr {$licon + 2 * [rule licon.5c]}]
    set gap [rule m1.2]
    set source_columns [dict get $columns s]
    set sx1 [expr {[lindex $source_columns 0] - $m1_over}]
    set sx2 [expr {[lindex $source_columns end] + $licon + $m1_over}]
    set sy1 [expr {$top + $gap}]
    foreach cx $source_columns {
        lappend shapes [list paint metal1 [expr {$cx - $m1_over}] $y0 [expr {$cx + $licon + $m1_over}] [expr {$sy1 + $strap}]]
    }
    lappend shapes [list paint metal1 $sx1 $sy1 $sx2 [expr {$sy1 + $strap}]]
    dict set pins source [list $sx1 $sy1 $sx2 [expr {$sy1 + $strap}]]

    dict for {device number} [dict get $plan strap] {
        set cxs [dict get $columns $device]
        if {$number == 0} {
            set dy2 [expr {$y0 - $gap}]
            set dy1 [expr {$dy2 - $strap}]
            foreach cx $cxs {
                lappend shapes [list paint metal1 [expr {$cx - $m1_over}] $dy1 [expr {$cx + $licon + $m1_over}] $top]
            }
            lappend shapes [list paint metal1 $sx1 $dy1 $sx2 $dy2]
            dict set pins drain $device [list metal1 $sx1 $dy1 $sx2 $dy2]
            continue
        }
        set vy1 [lindex $via_y $number-1]
        set vy2 [expr {$vy1 + [rule via.area]}]
        set inset [half [expr {[rule via.area] - $licon}]]
        foreach cx $cxs {
            lappend shapes [list paint metal1 [expr {$cx - $m1_over}] $y0 [expr {$cx + $licon + $m1_over}] $top]
            lappend shapes [list paint metal1 [expr {$cx - $inset}] [expr {$vy1 - [rule via.surround]}] \
                [expr {$cx - $inset + [rule via.area]}] [expr {$vy2 + [rule via.surround]}]]
            lappend shapes [list paint via1 [expr {$cx - $inset}] $vy1 [expr {$cx - $inset + [rule via.area]}] $vy2]
        }
        set dx1 [expr {min($sx1, [lindex $cxs 0] - $inset - [rule via.surround])}]
        set dx2 [expr {max($sx2, [lindex $cxs end] - $inset + [rule via.area] + [rule via.surround])}]
        lappend shapes [list paint metal2 $dx1 $vy1 $dx2 $vy2]
        dict set pins drain $device [list metal2 $dx1 $vy1 $dx2 $vy2]
    }

    # Active fingers marker
    set first_gate [expr {$x0 + $dummies * $pitch + $region}]
    set last_gate [expr {$first_gate + ($fingers - 1) * $pitch + $l}]
    lappend shapes [list label nakprim_row comment $first_gate $y0 $last_gate $top 0]

    dict create shapes $shapes pins $pins reach_below [row_reach_below $info $levels] reach_above $reach \
        x_end $x_end top $top
}

# Contacts along a column of a row of width w, with a gap for each metal2
# strap's via. Columns get few contacts, since every built file must stay
# under 50 KB and the currents are a few hundred nA.
proc ::nakprim::column_contacts {w straps} {
    set licon [rule licon.1]
    set length [expr {$w - 2 * [rule licon.5c]}]
    set offsets [spread $length $licon [rule row.contact_pitch]]
    if {[llength $offsets] > $straps} {
        return $offsets
    }
    if {$straps > [strap_room $w]} {
        error "nakprim: a row of width [expr {$w / 1000.0}] um has room for [strap_room $w] metal2 drain straps, not $straps"
    }
    set offsets {}
    for {set k 0} {$k <= $straps} {incr k} {
        lappend offsets [expr {(($length - $licon) * $k / $straps / 5) * 5}]
    }
    return $offsets
}

# Metal2 drain straps that a row of width w can hold
proc ::nakprim::strap_room {w} {
    set licon [rule licon.1]
    set length [expr {$w - 2 * [rule licon.5c]}]
    expr {($length - $licon) / ($licon + [rule via.area] + 2 * [rule via.clearance])}
}

# The via of a gate pin pad sits at the pad's lower end.
proc ::nakprim::pad_via {pad} {
    lassign $pad x1 y1 x2 y2
    set inset [half [expr {$x2 - $x1 - [rule via.area]}]]
    list [expr {$x1 + $inset}] [expr {$y1 + [rule via.surround]}] \
        [expr {$x1 + $inset + [rule via.area]}] [expr {$y1 + [rule via.surround] + [rule via.area]}]
}

# A gate pin left of a row: a local interconnect contact and, below it, a
# via to the metal2 column of its gate net
proc ::nakprim::gate_pin {x0 column y1 y2} {
    set licon [rule licon.1]
    set px1 [expr {$x0 - [rule li.3] - [rule m1.5] - 2 * $licon - $column * [rule gate.column_pitch]}]
    set pad [list [expr {$px1 - [rule m1.5]}] [expr {$y1 - [rule via.area] - 2 * [rule via.surround]}] \
        [expr {$px1 + $licon + [rule m1.5]}] [expr {$y2 + [rule m1.4]}]]
    set via [pad_via $pad]
    set shapes [list \
        [list paint viali $px1 $y1 [expr {$px1 + $licon}] $y2] \
        [list paint metal1 {*}$pad] \
        [list paint via1 {*}$via]]
    dict create shapes $shapes pad $pad via $via x $px1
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

