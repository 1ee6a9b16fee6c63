# MiM array: unit capacitors in common-centroid order with a ring of dummy units

namespace eval ::nakprim {
    set keys(mim_array) {primitive kit device pattern ring unit rows columns capacitors}
}

proc ::nakprim::mim_array_check {where cell} {
    set info [kit_device $where $cell mim "MiM capacitor"]
    if {[dict get $cell pattern] ne "common_centroid"} {
        refuse $where pattern "a MiM array is drawn common_centroid, not [dict get $cell pattern]"
    }

    # Unit size
    set unit [dict get $cell unit]
    if {[catch {dict size $unit}]} {
        refuse $where unit "not a dict"
    }
    foreach key {w l} {
        if {![dict exists $unit $key]} {
            refuse $where unit.$key "missing"
        }
        set value [dict get $unit $key]
        number $where unit.$key $value [dict get $info ${key}_min]
        if {$value > [dict get $info ${key}_max]} {
            refuse $where unit.$key "$value um is over the maximum of [dict get $info ${key}_max] um"
        }
    }
    foreach key [dict keys $unit] {
        if {$key ni {w l}} {
            refuse $where unit.$key "unknown key"
        }
    }
    count $where rows [dict get $cell rows]
    count $where columns [dict get $cell columns]

    # Capacitors: one bottom net, a top net each
    set capacitors [dict get $cell capacitors]
    if {[catch {dict size $capacitors}] || ![dict size $capacitors]} {
        refuse $where capacitors "must name at least one capacitor"
    }
    if {[dict size $capacitors] > 2} {
        refuse $where capacitors "an array routes at most two top nets, not [dict size $capacitors]"
    }
    set ring_net [dict get $::nakprim::kit::taps [dict get $cell ring] net]
    set tops {}
    set bottoms {}
    set odd {}
    set total 0
    dict for {name capacitor} $capacitors {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            refuse $where capacitors "capacitor name '$name' must be a letter and letters, digits or _"
        }
        set part capacitors.$name
        if {[catch {dict size $capacitor}]} {
            refuse $where $part "not a dict"
        }
        foreach key {units nets} {
            if {![dict exists $capacitor $key]} {
                refuse $where $part.$key "missing"
            }
        }
        foreach key [dict keys $capacitor] {
            if {$key ni {units nets}} {
                refuse $where $part.$key "unknown key"
            }
        }
        set units [dict get $capacitor units]
        count $where $part.units $units
        set nets [dict get $capacitor nets]
        if {[catch {dict size $nets}] || [lsort [dict keys $nets]] ne {bottom top}} {
            refuse $where $part.nets "must name the plates top and bottom"
        }
        if {[dict get $nets top] eq [dict get $nets bottom]} {
            refuse $where $part.nets "top and bottom must be two nets, not both [dict get $nets top]"
        }
        foreach plate {top bottom} {
            if {[dict get $nets $plate] eq $ring_net} {
                refuse $where $part.nets "the $plate plate can't be on the ring's net $ring_net, which only the ring carries"
            }
        }
        lappend tops [dict get $nets top]
        lappend bottoms [dict get $nets bottom]
        incr total $units
        if {$units % 2} {
            lappend odd $name
        }
    }
    if {[llength [lsort -unique $bottoms]] > 1} {
        refuse $where capacitors "the capacitors of one array share the bottom plate, not [join $bottoms {, }]"
    }
    if {[llength [lsort -unique $tops]] < [llength $tops]} {
        refuse $where capacitors "each capacitor needs a top net of its own, not [join $tops {, }]"
    }

    # Grid and pattern
    set rows [dict get $cell rows]
    set columns [dict get $cell columns]
    set slots [expr {$rows * $columns}]
    if {$total > $slots} {
        refuse $where capacitors "$total units don't fit the $rows x $columns grid of $slots slots"
    }
    if {[llength $odd] > 1} {
        refuse $where pattern "common_centroid can't place [join $odd { and }], more than one capacitor with an odd unit count"
    }
    if {[llength $odd] && !($rows % 2 && $columns % 2)} {
        refuse $where pattern "common_centroid puts a unit of $odd in the centre slot, which a $rows x $columns grid has not (rows and columns must both be odd)"
    }
    if {$columns == 1 && $total < $slots} {
        refuse $where columns "a single column has no gap to tie its [expr {$slots - $total}] inner dummy units in, use one row or fill the column"
    }
}

# Slots of the active grid, row 0 first, each the capacitor's name or "" for
# a dummy. Slots pair up about the centre; the dummies take the pairs farthest
# from it, and the capacitors share the other pairs in reading order, spread
# evenly. An odd count or a dummy takes the centre slot of an odd grid.
proc ::nakprim::mim_array_slots {cell} {
    set rows [dict get $cell rows]
    set columns [dict get $cell columns]
    set slots [expr {$rows * $columns}]
    set pairs [dict create]
    set middle ""
    set total 0
    dict for {name capacitor} [dict get $cell capacitors] {
        set units [dict get $capacitor units]
        incr total $units
        if {$units % 2} {
            set middle $name
        }
        if {$units >= 2} {
            dict set pairs $name [expr {$units / 2}]
        }
    }

    # The first half of the slots in reading order, the farthest last
    set half {}
    for {set k 0} {$k < $slots / 2} {incr k} {
        set dr [expr {$k / $columns - ($rows - 1) / 2.0}]
        set dc [expr {$k % $columns - ($columns - 1) / 2.0}]
        lappend half [list $k [expr {$dr * $dr + $dc * $dc}]]
    }
    set active [expr {$total / 2}]
    set far [lrange [lsort -real -index 1 $half] $active end]
    set far [lmap slot $far {lindex $slot 0}]
    set near [lmap slot $half {expr {[lindex $slot 0] in $far ? [continue] : [lindex $slot 0]}}]

    set names [lrepeat $slots ""]
    foreach k $near name [spread_units $pairs] {
        lset names $k $name
        lset names [expr {$slots - 1 - $k}] $name
    }
    if {$slots % 2} {
        lset names [expr {$slots / 2}] $middle
    }
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [lrange $names [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return $grid
}

# A strip of mimcc cuts along one side of a top plate, with its metal4
proc ::nakprim::mim_strip {plate side length} {
    lassign $plate x1 y1 x2 y2
    set area [expr {[rule via3.1] + 2 * [rule via3.4]}]
    set inset [expr {[rule capm.4] - [rule via3.4]}]
    set over [expr {[rule m4.3] - [rule via3.4]}]
    switch -- $side {
        bottom - top {
            set sx1 [expr {$x1 + [half [expr {$x2 - $x1 - $length}]]}]
            set sx2 [expr {$sx1 + $length}]
            set sy1 [expr {$side eq "bottom" ? $y1 + $inset : $y2 - $inset - $area}]
            set sy2 [expr {$sy1 + $area}]
        }
        left - right {
            set sy1 [expr {$y1 + [half [expr {$y2 - $y1 - $length}]]}]
            set sy2 [expr {$sy1 + $length}]
            set sx1 [expr {$side eq "left" ? $x1 + $inset : $x2 - $inset - $area}]
            set sx2 [expr {$sx1 + $area}]
        }
    }
    list [list paint metal4 [expr {$sx1 - $over}] [expr {$sy1 - $over}] [expr {$sx2 + $over}] [expr {$sy2 + $over}]] \
        [list paint mimcc $sx1 $sy1 $sx2 $sy2]
}

# A dummy's tie: its strip, and a via3 to the sheet at a distance beyond the side
proc ::nakprim::mim_tie {plate side length distance} {
    lassign $plate x1 y1 x2 y2
    set area [expr {[rule via3.1] + 2 * [rule via3.4]}]
    set over [expr {[rule m4.3] - [rule via3.4]}]
    set strip [mim_strip $plate $side $length]
    set mx [expr {$x1 + [half [expr {$x2 - $x1 - $area}]]}]
    set my [expr {$y1 + [half [expr {$y2 - $y1 - $area}]]}]
    set via [dict get [dict create \
        bottom [list $mx [expr {$y1 - $distance - $area}]] top [list $mx [expr {$y2 + $distance}]] \
        left [list [expr {$x1 - $distance - $area}] $my] right [list [expr {$x2 + $distance}] $my]] $side]
    lassign $via vx vy
    set via [list $vx $vy [expr {$vx + $area}] [expr {$vy + $area}]]
    lassign [bbox [list [lindex $strip 0] [list paint via3 {*}$via]]] bx1 by1 bx2 by2
    list [list paint metal4 [expr {$bx1 - $over}] [expr {$by1 - $over}] [expr {$bx2 + $over}] [expr {$by2 + $over}]] \
        {*}$strip [list paint via3 {*}$via]
}

proc ::nakprim::mim_array_shapes {cell} {
    set info [dict get $::nakprim::kit::devices [dict get $cell device]]
    set uw [nm [dict get $cell unit w]]
    set ul [nm [dict get $cell unit l]]
    set rows [dict get $cell rows]
    set columns [dict get $cell columns]
    set gap [rule mim.gap]
    set track [rule mim.track]
    if {$track < [rule m4.1] || $gap < max([rule capm.2a], 2 * $track + [rule m4.2])} {
        error "nakprim: the kit's mim.gap and mim.track leave no room for two metal4 tracks between top plates"
    }
    set px [expr {$uw + $gap}]
    set py [expr {$ul + $gap}]
    set area [expr {[rule via3.1] + 2 * [rule via3.4]}]
    set clear [expr {[rule capm.5] - [rule via3.4]}]
    set margin [expr {max([rule capm.3], $clear + $area + [rule via3.5] - [rule via3.4])}]
    set length [expr {[dict get $info strip_cuts] * ([rule via3.1] + [rule via3.2]) - [rule via3.2] + 2 * [rule via3.4]}]
    set capacitors [dict get $cell capacitors]
    set names [dict keys $capacitors]
    set grid [mim_array_slots $cell]

    # Every unit sits on one metal3 sheet, the shared bottom plate. A dummy's
    # top plate is tied to the sheet, since a floating one fails LVS as an
    # extra capacitor.
    set sx2 [expr {($columns + 2) * $px - $gap + $margin}]
    set sy2 [expr {($rows + 2) * $py - $gap + $margin}]
    set sheet [list [expr {-$margin}] [expr {-$margin}] $sx2 $sy2]
    set plates [list [list paint metal3 {*}$sheet]]
    set wires {}
    set cuts {}
    set labels {}
    set tracks [dict create]
    for {set i -1} {$i <= $rows} {incr i} {
        for {set j -1} {$j <= $columns} {incr j} {
            set plate [list [expr {($j + 1) * $px}] [expr {($i + 1) * $py}] \
                [expr {($j + 1) * $px + $uw}] [expr {($i + 1) * $py + $ul}]]
            lappend plates [list paint mimcap {*}$plate]
            if {$i >= 0 && $i < $rows && $j >= 0 && $j < $columns} {
                set name [lindex $grid $i $j]
                if {$name eq ""} {
                    set side [expr {$j < $columns - 1 ? "right" : "left"}]
                    set tie [mim_tie $plate $side $length [half [expr {$gap - $area}]]]
                } else {
                    set first [expr {$name eq [lindex $names 0]}]
                    set tie [mim_strip $plate [expr {$first ? "bottom" : "top"}] $length]
                    lassign [lindex $tie 0] - - tx1 ty1 tx2 ty2
                    set tie [lreplace $tie 0 0 [list paint metal4 $tx1 \
                        [expr {$first ? [lindex $plate 1] - $track : $ty1}] $tx2 \
                        [expr {$first ? $ty2 : [lindex $plate 3] + $track}]]]
                    dict lappend tracks $name [list $i $tx1 $tx2]
                    lappend labels [list label nakprim_part:$name comment {*}$plate 0]
                }
            } else {
                set side [expr {$i < 0 ? "bottom" : $i == $rows ? "top" : $j < 0 ? "left" : "right"}]
                set tie [mim_tie $plate $side $length $clear]
            }
            lappend wires [lindex $tie 0]
            lappend cuts {*}[lrange $tie 1 end]
        }
    }

    # Tracks and spines: the first capacitor's on the left, out at the bottom,
    # the second's on the right, out at the top
    set spine_x [list [expr {$px - $gap + [half [expr {$gap - $track}]]}] \
        [expr {($columns + 1) * $px - $gap + [half [expr {$gap - $track}]]}]]
    set ports {}
    foreach name $names x [lrange $spine_x 0 [llength $names]-1] {
        set first [expr {$name eq [lindex $names 0]}]
        set ys {}
        foreach row [lsort -integer -unique [lmap place [dict get $tracks $name] {lindex $place 0}]] {
            set xs {}
            foreach place [dict get $tracks $name] {
                lassign $place i tx1 tx2
                if {$i == $row} {
                    lappend xs $tx1 $tx2
                }
            }
            set xs [lsort -integer $xs]
            set y [expr {($row + 1) * $py + ($first ? -$track : $ul)}]
            lappend ys $y [expr {$y + $track}]
            lappend wires [list paint metal4 [expr {$first ? $x : [lindex $xs 0]}] $y \
                [expr {$first ? [lindex $xs end] : $x + $track}] [expr {$y + $track}]]
        }
        set ys [lsort -integer $ys]
        set spine [list $x [expr {$first ? -$margin : [lindex $ys 0]}] [expr {$x + $track}] \
            [expr {$first ? [lindex $ys end] : $sy2}]]
        lappend wires [list paint metal4 {*}$spine]
        lappend ports [list label [dict get $capacitors $name nets top] metal4 {*}$spine 1]
    }
    set bottom [dict get $capacitors [lindex $names 0] nets bottom]
    lappend ports [list label $bottom metal3 -$margin -$margin 0 0 1]

    # Markers: the whole array for the centroid check, which compares two or
    # more capacitors, and the active grid's slots with its size
    set half_gap [half $gap]
    if {[llength $names] > 1} {
        lappend labels [list label nakprim_centroid comment {*}$sheet 0]
    }
    lappend labels [list label nakprim_array:${rows}x$columns comment [expr {$px - $half_gap}] [expr {$py - $half_gap}] \
        [expr {($columns + 1) * $px - $half_gap}] [expr {($rows + 1) * $py - $half_gap}] 0]

    # Guard ring around everything
    set shapes [concat $plates $wires $cuts $ports $labels]
    set clearance [rule ring.clearance]
    lassign [bbox $shapes] x1 y1 x2 y2
    set inner [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
    set ring [dict get $cell ring]
    concat [ring $inner $ring [dict get $::nakprim::kit::taps $ring net]] $shapes
}

# Ports: the top nets in capacitor order, the bottom net, the ring's net
proc ::nakprim::mim_array_ports {cell} {
    set nets {}
    dict for {name capacitor} [dict get $cell capacitors] {
        lappend nets [dict get $capacitor nets top]
    }
    lappend nets [dict get $capacitor nets bottom] [dict get $::nakprim::kit::taps [dict get $cell ring] net]
    set ports {}
    foreach net $nets {
        if {$net ni $ports} {
            lappend ports $net
        }
    }
    return $ports
}

# Instances, one an active unit, top plate first
proc ::nakprim::mim_array_instances {cell} {
    set model [dict get $::nakprim::kit::devices [dict get $cell device] model]
    set lines {}
    dict for {name capacitor} [dict get $cell capacitors] {
        for {set k 0} {$k < [dict get $capacitor units]} {incr k} {
            lappend lines [format "X%s_%d %s %s %s w=%s l=%s" $name $k \
                [dict get $capacitor nets top] [dict get $capacitor nets bottom] $model \
                [dict get $cell unit w] [dict get $cell unit l]]
        }
    }
    return $lines
}

# Ring of dummy units, checked on the built layout: every slot around an
# array's active grid must hold a unit's full top plate, and the array must
# be in a guard ring.
proc ::nakprim::array_findings {layout cell} {
    set findings {}
    set plates [layer_rects $layout {mimcap mimcc}]
    set rings [markers $layout nakprim_ring]
    foreach label [dict get $layout labels] {
        lassign $label type x1 y1 x2 y2 text
        if {$type ne "comment" || ![regexp {^nakprim_array:(\d+)x(\d+)$} $text - rows columns]} {
            continue
        }
        set where "the MiM array at [place $layout $x1 $y1]"
        if {![llength [lmap ring $rings {expr {[inside [list $x1 $y1 $x2 $y2] $ring] ? 1 : [continue]}}]]} {
            lappend findings "$cell: $where is in no guard ring"
        }
        set px [expr {($x2 - $x1) / double($columns)}]
        set py [expr {($y2 - $y1) / double($rows)}]
        set unit [expr {[covered $plates [list $x1 $y1 $x2 $y2]] / ($rows * $columns)}]
        if {$unit <= 0} {
            lappend findings "$cell: $where has no unit in its active grid"
            continue
        }
        for {set i -1} {$i <= $rows} {incr i} {
            for {set j -1} {$j <= $columns} {incr j} {
                if {$i >= 0 && $i < $rows && $j >= 0 && $j < $columns} {
                    continue
                }
                set slot [list [expr {$x1 + $j * $px}] [expr {$y1 + $i * $py}] \
                    [expr {$x1 + ($j + 1) * $px}] [expr {$y1 + ($i + 1) * $py}]]
                if {[covered $plates $slot] < 0.99 * $unit} {
                    lappend findings "$cell: $where has no dummy unit at [place $layout \
                        [expr {$x1 + ($j + 0.5) * $px}] [expr {$y1 + ($i + 0.5) * $py}]]"
                }
            }
        }
    }
    return $findings
}

# Area of rects, which do not overlap, inside a window
proc ::nakprim::covered {rects window} {
    lassign $window wx1 wy1 wx2 wy2
    set sum 0.0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set w [expr {min($x2, $wx2) - max($x1, $wx1)}]
        set h [expr {min($y2, $wy2) - max($y1, $wy1)}]
        if {$w > 0 && $h > 0} {
            set sum [expr {$sum + $w * $h}]
        }
    }
    return $sum
}
