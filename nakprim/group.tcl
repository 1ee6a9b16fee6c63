# Device groups: rows, their order and the wiring between them

namespace eval ::nakprim {}

# The parts of a group: one for a plain device, a lower and an upper one for
# a composite. A part is {id name tag device}.
proc ::nakprim::group_parts {devices} {
    set parts {}
    dict for {name device} $devices {
        if {[dict exists $device lower]} {
            lappend parts [list $name:L $name L [dict get $device lower]]
            lappend parts [list $name:U $name U [dict get $device upper]]
        } else {
            lappend parts [list $name: $name "" $device]
        }
    }
    return $parts
}

proc ::nakprim::part_fingers {device} {
    expr {[dict get $device fingers] * [dict get $device m]}
}

# Lower and plain parts that share source, width and length share a row.
proc ::nakprim::shared_rows {parts} {
    set groups [dict create]
    foreach part $parts {
        lassign $part id name tag device
        if {$tag eq "U"} {
            continue
        }
        set key [list [dict get $device nets s] [dict get $device w] [dict get $device l]]
        dict lappend groups $key $part
    }
    set rows {}
    dict for {key members} $groups {
        if {[llength $members] > 1} {
            lappend rows $members
        }
    }
    return $rows
}

# Unit order of a shared row. Interdigitated spreads each device evenly along
# the row. Common centroid mirrors an evenly spread half about the row's
# middle, and a device with an odd unit count takes the middle unit.
proc ::nakprim::spread_units {counts} {
    set total 0
    dict for {id count} $counts {
        incr total $count
    }
    set order {}
    set placed [dict map {id count} $counts {expr 0}]
    for {set k 0} {$k < $total} {incr k} {
        set best ""
        set lag -inf
        dict for {id count} $counts {
            if {[dict get $placed $id] >= $count} {
                continue
            }
            set behind [expr {($k + 0.5) * $count / double($total) - [dict get $placed $id]}]
            if {$behind > $lag + 1e-9} {
                set best $id
                set lag $behind
            }
        }
        lappend order $best
        dict incr placed $best
    }
    return $order
}

proc ::nakprim::unit_order {counts pattern} {
    if {$pattern eq "interdigitated"} {
        return [spread_units $counts]
    }
    set halves [dict create]
    set middle {}
    dict for {id count} $counts {
        if {$count % 2} {
            lappend middle $id
        }
        if {$count >= 2} {
            dict set halves $id [expr {$count / 2}]
        }
    }
    if {[llength $middle] > 1} {
        error "nakprim: common centroid can't place [join $middle { and }], more than one device with an odd unit count"
    }
    set half [expr {[dict size $halves] ? [spread_units $halves] : {}}]
    concat $half $middle [lreverse $half]
}

# Rows of a group. The line holds upper parts, and under common centroid
# the parts alone, side by side at the bottom; a part of the line is split
# into two halves in ABBA order under common centroid. Above the line are
# stacked the other parts alone, then the shared rows. Each row is
# {units parts}.
proc ::nakprim::group_rows {parts pattern} {
    set shared [shared_rows $parts]
    set in_shared {}
    foreach members $shared {
        foreach part $members {
            lappend in_shared [lindex $part 0]
        }
    }
    set upper {}
    set other {}
    foreach part $parts {
        if {[lindex $part 0] in $in_shared} {
            continue
        }
        if {[lindex $part 2] eq "U"} {
            lappend upper $part
        } else {
            lappend other $part
        }
    }
    set line $upper
    set stacked {}
    if {$pattern eq "common_centroid" && [llength $other] > 1} {
        lappend line {*}$other
    } else {
        set stacked $other
    }

    set line_rows {}
    if {$pattern eq "common_centroid" && [llength $line] > 1} {
        set second {}
        foreach part $line {
            set half [lrepeat [expr {[part_fingers [lindex $part 3]] / 4}] [lindex $part 0]]
            lappend line_rows [list $half [list $part]]
            set second [linsert $second 0 [list $half [list $part]]]
        }
        lappend line_rows {*}$second
    } else {
        foreach part $line {
            lappend line_rows [list [lrepeat [expr {[part_fingers [lindex $part 3]] / 2}] [lindex $part 0]] [list $part]]
        }
    }
    set stacked_rows {}
    foreach part $stacked {
        lappend stacked_rows [list [lrepeat [expr {[part_fingers [lindex $part 3]] / 2}] [lindex $part 0]] [list $part]]
    }
    foreach members $shared {
        set counts [dict create]
        foreach part $members {
            dict set counts [lindex $part 0] [expr {[part_fingers [lindex $part 3]] / 2}]
        }
        lappend stacked_rows [list [unit_order $counts $pattern] $members]
    }
    dict create line $line_rows stacked $stacked_rows
}

# Ports in order: for each device its drain, gate and internal node, then
# the sources, then the ring's net
proc ::nakprim::group_ports {devices ring_net} {
    set ports {}
    set sources {}
    dict for {name device} $devices {
        lassign [outer_nets $device] d g s
        lappend ports $d $g
        if {[dict exists $device lower]} {
            lappend ports [dict get $device lower nets d]
        }
        lappend sources $s
    }
    set result {}
    foreach net [concat $ports $sources [list $ring_net]] {
        if {$net ni $result} {
            lappend result $net
        }
    }
    return $result
}

# Instances, one a finger, named after the device and its part
proc ::nakprim::group_instances {devices info body} {
    set lines {}
    foreach part [group_parts $devices] {
        lassign $part id name tag device
        set nets [dict get $device nets]
        for {set k 0} {$k < [part_fingers $device]} {incr k} {
            lappend lines [format "X%s%s%s %s %s %s %s %s w=%s l=%s" $name $tag \
                [expr {$name ne "" && $tag eq "" ? "_$k" : $k}] \
                [dict get $nets d] [dict get $nets g] [dict get $nets s] $body \
                [dict get $info model] [dict get $device w] [dict get $device l]]
        }
    }
    return $lines
}

# Shapes of a whole group inside its guard ring
proc ::nakprim::group_shapes {devices diode pattern dummies info ring} {
    set parts [group_parts $devices]
    set rows [group_rows $parts $pattern]
    set ring_net [dict get $::nakprim::kit::taps $ring net]

    # Gate columns, one for each gate net
    set columns [dict create]
    foreach part $parts {
        set net [dict get [lindex $part 3] nets g]
        if {![dict exists $columns $net]} {
            dict set columns $net [dict size $columns]
        }
    }
    set leftmost [gate_pin 0 [expr {[dict size $columns] - 1}] 0 0]
    set margin [expr {[rule row.gap] - [lindex [dict get $leftmost pad] 0]}]

    # The line, side by side
    set shapes {}
    set pieces {}
    set index 0
    set x 0
    set line_top 0
    foreach row [dict get $rows line] {
        set drawn [group_row $row $x 0 $columns $diode $dummies $info]
        lappend shapes {*}[dict get $drawn shapes]
        lappend pieces {*}[lmap piece [dict get $drawn pieces] {linsert $piece 1 $index}]
        set x [expr {[dict get $drawn x_end] + $margin}]
        set line_top [expr {max($line_top, [dict get $drawn top_reach])}]
        incr index
    }

    # Stacked rows above it
    set y [expr {$index ? $line_top + [rule poly.2] : 0}]
    foreach row [dict get $rows stacked] {
        set levels [llength [lsort -unique [lmap part [lindex $row 1] {dict get [lindex $part 3] nets g}]]]
        if {$index} {
            set y [expr {$y + [row_reach_below $info $levels]}]
        }
        set drawn [group_row $row 0 $y $columns $diode $dummies $info]
        lappend shapes {*}[dict get $drawn shapes]
        lappend pieces {*}[lmap piece [dict get $drawn pieces] {linsert $piece 1 $index}]
        set y [expr {[dict get $drawn top_reach] + [rule poly.2]}]
        incr index
    }
    set top_row [expr {$index - 1}]

    # Rails below everything, one for each net on more than one row
    lassign [bbox $shapes] - bottom
    set nets {}
    foreach piece $pieces {
        lassign $piece net row
        dict lappend nets $net $row
    }
    set rail_y [expr {$bottom - [rule m1.2]}]
    set stubs {}
    set foreign {}
    foreach piece $pieces {
        lassign $piece net row role layer rect
        if {$layer eq "metal2"} {
            lappend foreign $net $rect
        }
    }

    # Gate nets first, since the stubs of gate pins have fixed places
    foreach pass {gate other} {
        dict for {net rows_of_net} $nets {
            if {($pass eq "gate") != [dict exists $columns $net]} {
                continue
            }
            set net_pieces [lmap piece $pieces {expr {[lindex $piece 0] eq $net ? $piece : [continue]}}]
            set joined [expr {[llength [lsort -unique $rows_of_net]] > 1 || ($net eq $ring_net && [llength $net_pieces] > 1)}]
            if {$pass eq "gate" && !$joined} {
                foreach piece $net_pieces {
                    lassign [pad_via [lindex $piece 4]] vx1 vy1 vx2 vy2
                    lappend shapes [list paint metal2 $vx1 [expr {$vy1 - [rule via.surround]}] $vx2 [expr {$vy2 + [rule via.surround]}]]
                }
                continue
            }
            if {!$joined} {
                continue
            }
            set rail [list [expr {$rail_y - [rule rail.width]}] $rail_y]
            set rail_y [expr {$rail_y - [rule rail.width] - [rule m1.2]}]
            set xs {}
            foreach piece $net_pieces {
                set stub [rail_stub $piece $rail $foreign $stubs]
                lappend shapes {*}[dict get $stub shapes]
                lappend stubs $net [dict get $stub wire]
                lappend xs [lindex [dict get $stub wire] 0]
            }
            set xs [lsort -integer $xs]
            lappend shapes [list paint metal1 [expr {[lindex $xs 0] - [rule via.surround]}] [lindex $rail 0] \
                [expr {[lindex $xs end] + [rule via.area] + [rule via.surround]}] [lindex $rail 1]]
        }
    }

    # Ports, one label a net; the ring carries its own
    set labelled [list $ring_net]
    foreach piece $pieces {
        lassign $piece net row role layer rect
        if {$net ni $labelled} {
            lappend shapes [list label $net $layer {*}$rect 1]
            lappend labelled $net
        }
    }

    # Ring around everything drawn, tied to the top row's source strap
    set clearance [rule ring.clearance]
    lassign [bbox $shapes] x1 y1 x2 y2
    set inner [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
    set ring_shapes [ring $inner $ring $ring_net]
    set ring_pieces [lmap piece $pieces {expr {[lindex $piece 0] eq $ring_net ? $piece : [continue]}}]
    if {[llength $ring_pieces]} {
        set tie ""
        foreach piece $ring_pieces {
            lassign $piece net row role layer rect
            if {$row == $top_row && $role eq "source"} {
                set tie $rect
            }
        }
        if {$tie eq ""} {
            error "nakprim: the ring's net $ring_net must be the source of the top row to be tied to the ring"
        }
        lassign $tie tx1 ty1 tx2 ty2
        set middle [expr {$tx1 + [half [expr {$tx2 - $tx1}]]}]
        set ring_m1 [expr {[lindex $inner 3] + [half [expr {[rule licon.1] + 2 * [rule licon.5c]}]]}]
        lappend ring_shapes [list paint metal1 [expr {$middle - [rule ring.tie]}] $ty1 [expr {$middle + [rule ring.tie]}] $ring_m1]
    }
    concat $ring_shapes $shapes
}

# One row of a group at x0, y0 (y0 is the diffusion's lower edge), with its
# pieces {net role layer rect}
proc ::nakprim::group_row {row x0 y0 columns diode dummies info} {
    lassign $row units row_parts
    set first [lindex $row_parts 0 3]
    set plan [dict create level {} column {} strap {}]
    set levels [dict create]
    set straps 0
    foreach part [lsort -command [list diode_first $diode] $row_parts] {
        lassign $part id name tag device
        set gate [dict get $device nets g]
        if {![dict exists $levels $gate]} {
            dict set levels $gate [dict size $levels]
        }
        dict set plan level $id [dict get $levels $gate]
        dict set plan column $id [dict get $columns $gate]
        dict set plan strap $id $straps
        incr straps
    }
    set w [nm [dict get $first w]]
    set drawn [row $x0 $y0 $w [nm [dict get $first l]] $units $dummies $info $plan]
    set shapes [dict get $drawn shapes]
    set pins [dict get $drawn pins]

    set pieces [list [list [dict get $first nets s] source metal1 [dict get $pins source]]]
    foreach part $row_parts {
        lassign $part id name tag device
        set drain [dict get $pins drain $id]
        lappend pieces [list [dict get $device nets d] drain [lindex $drain 0] [lrange $drain 1 end]]
        lappend pieces [list [dict get $device nets g] gate metal1 [dict get $pins gate $id]]

        # Diode: the drain strap runs left into the gate pin
        if {$name eq $diode && $tag ne "L"} {
            lassign $drain layer dx1 dy1 dx2 dy2
            set pad_x1 [lindex [dict get $pins gate $id] 0]
            lappend shapes [list paint metal1 $pad_x1 $dy1 $dx1 $dy2]
        }
    }
    dict create shapes $shapes pieces $pieces x_end [dict get $drawn x_end] \
        top_reach [expr {$y0 + $w + [dict get $drawn reach_above]}]
}

proc ::nakprim::diode_first {diode a b} {
    expr {([lindex $b 1] eq $diode) - ([lindex $a 1] eq $diode)}
}

# A metal2 stub from one piece down to its net's rail, placed where it
# crosses no metal2 of another net and no other stub
proc ::nakprim::rail_stub {piece rail foreign stubs} {
    lassign $piece net row role layer rect
    set area [rule via.area]
    set surround [rule via.surround]
    lassign $rail ry1 ry2
    set rail_via_y [expr {$ry1 + [half [expr {$ry2 - $ry1 - $area}]]}]
    lassign $rect px1 py1 px2 py2
    if {$role eq "gate"} {
        lassign [pad_via $rect] vx1 vy1 vx2 vy2
        set candidates [list $vx1]
    } else {
        set candidates {}
        for {set x [expr {$px1 + $surround}]} {$x + $area + $surround <= $px2} {incr x [rule via.step]} {
            lappend candidates $x
        }
    }
    set space [rule m2.2]
    set blocked {}
    foreach {other other_rect} [concat $foreign $stubs] {
        if {$other ne $net} {
            lappend blocked $other_rect
        }
    }
    foreach x $candidates {
        if {$role eq "gate"} {
            set top [expr {$vy2 + $surround}]
            set shapes {}
        } elseif {$layer eq "metal1"} {
            set vy1 [expr {$py1 + [half [expr {$py2 - $py1 - $area}]]}]
            set top [expr {$vy1 + $area + $surround}]
            set shapes [list [list paint via1 $x $vy1 [expr {$x + $area}] [expr {$vy1 + $area}]]]
        } else {
            set top $py2
            set shapes {}
        }
        set wire [list $x [expr {$rail_via_y - $surround}] [expr {$x + $area}] $top]
        set free 1
        foreach other $blocked {
            lassign $other bx1 by1 bx2 by2
            if {$by2 + $space > [lindex $wire 1] && $by1 - $space < [lindex $wire 3]
                    && $bx2 + $space > $x && $bx1 - $space < $x + $area} {
                set free 0
                break
            }
        }
        if {$free} {
            lappend shapes [list paint metal2 {*}$wire]
            lappend shapes [list paint via1 $x $rail_via_y [expr {$x + $area}] [expr {$rail_via_y + $area}]]
            return [dict create shapes $shapes wire $wire]
        }
    }
    error "nakprim: no room for a metal2 stub from the $role of $net down to its rail"
}

# Validation of a group's devices: each a plain device or a composite, the
# composite's internal node and gate joined
proc ::nakprim::check_devices {where devices info} {
    if {[catch {dict size $devices}] || ![dict size $devices]} {
        refuse $where devices "must name at least one device"
    }
    dict for {name device} $devices {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            refuse $where devices "device name '$name' must be a letter and letters, digits or _"
        }
        if {[catch {dict size $device}]} {
            refuse $where devices.$name "not a dict"
        }
        if {[dict exists $device lower] || [dict exists $device upper]} {
            require_keys $where.devices.$name $device {lower upper}
            check_composite $where devices.$name. $device $info
            set lower [dict get $device lower nets]
            set upper [dict get $device upper nets]
            set internal [dict get $lower d]
            if {$internal in [list [dict get $upper d] [dict get $lower g] [dict get $lower s]]} {
                refuse $where devices.$name.nets "the internal node $internal must be a net of its own"
            }
        } else {
            check_device $where devices.$name $device $info
        }
    }
}

# The lower and upper parts of a composite, its internal node and gate
# joined. Keys in refusals begin with prefix.
proc ::nakprim::check_composite {where prefix device info} {
    foreach part {lower upper} {
        check_device $where $prefix$part [dict get $device $part] $info
    }
    set lower [dict get $device lower nets]
    set upper [dict get $device upper nets]
    if {[dict get $lower d] ne [dict get $upper s]} {
        refuse $where ${prefix}nets "the lower drain and the upper source must be one internal node"
    }
    if {[dict get $lower g] ne [dict get $upper g]} {
        refuse $where ${prefix}nets "the lower and upper gates must be joined"
    }
}

# The nets of a device seen from outside: drain, gate, source
proc ::nakprim::outer_nets {device} {
    if {[dict exists $device lower]} {
        return [list [dict get $device upper nets d] [dict get $device lower nets g] [dict get $device lower nets s]]
    }
    list [dict get $device nets d] [dict get $device nets g] [dict get $device nets s]
}

# Sizes of a device, part by part, for comparing matched devices
proc ::nakprim::device_sizes {device} {
    if {[dict exists $device lower]} {
        return [lmap part {lower upper} {
            list [dict get $device $part w] [dict get $device $part l] [part_fingers [dict get $device $part]]
        }]
    }
    list [list [dict get $device w] [dict get $device l] [part_fingers $device]]
}

# A row of several devices needs a metal2 via between contacts for every
# device after the first.
proc ::nakprim::check_room {where devices} {
    set parts [group_parts $devices]
    foreach members [shared_rows $parts] {
        set w [dict get [lindex $members 0 3] w]
        set room [strap_room [nm $w]]
        if {$room < [llength $members] - 1} {
            refuse $where devices "a shared row of width $w um has room for $room metal2 drain straps, not [expr {[llength $members] - 1}]"
        }
    }
}

# Common centroid: a shared row mirrors about its middle, and a part alone
# splits into two halves of whole units
proc ::nakprim::check_centroid {where devices} {
    set parts [group_parts $devices]
    foreach members [shared_rows $parts] {
        set odd [lmap part $members {
            expr {[part_fingers [lindex $part 3]] / 2 % 2 ? [lindex $part 1] : [continue]}
        }]
        if {[llength $odd] > 1} {
            refuse $where pattern "common_centroid can't place [join $odd { and }] in one row, each with an odd count of two-finger units"
        }
    }
    set alone [lmap part $parts {
        expr {[lindex $part 2] eq "U" || ![in_shared_row $part $parts] ? $part : [continue]}
    }]
    if {[llength $alone] > 1} {
        foreach part $alone {
            if {[part_fingers [lindex $part 3]] % 4} {
                refuse $where pattern "common_centroid splits [lindex $part 1] ([string map {L lower U upper} [lindex $part 2]]) into two halves, which needs fingers times m divisible by 4, not [part_fingers [lindex $part 3]]"
            }
        }
    }
}

proc ::nakprim::in_shared_row {part parts} {
    foreach members [shared_rows $parts] {
        if {[lindex $part 0] in [lmap member $members {lindex $member 0}]} {
            return 1
        }
    }
    return 0
}

# Shapes and instances of a cell dict that holds a group
proc ::nakprim::group_cell_shapes {cell devices diode} {
    set info [dict get $::nakprim::kit::devices [dict get $cell device]]
    set shapes [group_shapes $devices $diode [dict get $cell pattern] [dict get $cell dummies] $info [dict get $cell ring]]
    if {[dict get $cell pattern] eq "common_centroid"} {
        lappend shapes [list label nakprim_centroid comment {*}[bbox $shapes] 0]
    }
    return $shapes
}

proc ::nakprim::group_cell_instances {cell devices} {
    set info [dict get $::nakprim::kit::devices [dict get $cell device]]
    group_instances $devices $info [dict get $::nakprim::kit::taps [dict get $cell ring] net]
}
