# Placement and routing of a block made of primitive cells, in nanometres

namespace eval ::nakprim {}

# Layers and vias
proc ::nakprim::metal_rule {layer what} {
    if {![dict exists $::nakprim::kit::metals $layer]} {
        error "nakprim: '$layer' is no routing layer of kit $::nakprim::kit_name"
    }
    set name [dict get $::nakprim::kit::metals $layer $what]
    if {$what eq "area"} {
        return [expr {round([dict get $::nakprim::kit::rules $name] * 1e6)}]
    }
    rule $name
}

proc ::nakprim::metal_level {layer} {
    metal_rule $layer width
    lsearch -exact [dict keys $::nakprim::kit::metals] $layer
}

# A straight or L-shaped wire through two or three points
proc ::nakprim::wire {layer width points} {
    set minimum [metal_rule $layer width]
    if {$width < $minimum} {
        error "nakprim: a $layer wire of [expr {$width / 1000.0}] um is under the layer's minimum width of [expr {$minimum / 1000.0}] um"
    }
    if {[llength $points] < 2 || [llength $points] > 3} {
        error "nakprim: a wire is straight or L-shaped, two or three points, not [llength $points]"
    }
    set reach [half $width]
    set shapes {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x1 y1
        lassign $b x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "nakprim: a wire segment from ($x1, $y1) to ($x2, $y2) is not straight"
        }
        lappend shapes [list paint $layer \
            [expr {min($x1, $x2) - $reach}] [expr {min($y1, $y2) - $reach}] \
            [expr {max($x1, $x2) + $reach}] [expr {max($y1, $y2) + $reach}]]
    }
    return $shapes
}

# A via stack centred on a point. Each metal gets a pad that holds every via
# it meets with the overlap of its rules; the overlap in one direction goes
# along the given axis, so that a pad stays inside a strap of the same axis.
proc ::nakprim::via_stack {x y from to axis} {
    set low [metal_level $from]
    set high [metal_level $to]
    if {$low > $high} {
        lassign [list $high $low] low high
    }
    set pads [dict create]
    set shapes {}
    foreach via $::nakprim::kit::vias {
        lassign $via lower upper type area lower_over upper_over
        set level [metal_level $lower]
        if {$level < $low || $level >= $high} {
            continue
        }
        set size [rule $area]
        set half_size [half $size]
        lappend shapes [list paint $type [expr {$x - $half_size}] [expr {$y - $half_size}] \
            [expr {$x + $half_size}] [expr {$y + $half_size}]]
        foreach layer [list $lower $upper] over [list [rule $lower_over] [rule $upper_over]] {
            set long [expr {$size + 2 * $over}]
            set short [expr {$layer eq $upper ? $long : $size}]
            lassign [expr {[dict exists $pads $layer] ? [dict get $pads $layer] : {0 0}}] was_long was_short
            dict set pads $layer [list [expr {max($was_long, $long)}] [expr {max($was_short, $short)}]]
        }
    }
    dict for {layer pad} $pads {
        lassign $pad long short
        set short [expr {max($short, [metal_rule $layer width])}]

        # A pad that no wire joins must hold the layer's area alone.
        set area [metal_rule $layer area]
        if {$long * $short < $area} {
            set long [expr {(($area + $short - 1) / $short + 9) / 10 * 10}]
        }
        if {$axis eq "x"} {
            set along [half $long]; set across [half $short]
        } else {
            set along [half $short]; set across [half $long]
        }
        lappend shapes [list paint $layer [expr {$x - $along}] [expr {$y - $across}] \
            [expr {$x + $along}] [expr {$y + $across}]]
    }
    return $shapes
}

# Rectangles
proc ::nakprim::rect_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
    if {$dx == 0 && $dy == 0} {
        if {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)} {
            return -1
        }
        return 0
    }
    expr {round(hypot($dx, $dy))}
}

# Spacing of our metal to a cell's piece. A cell's metal3 may be a MiM plate
# wider than 3 um, so the wide metal spacing is kept to every metal3 piece.
proc ::nakprim::piece_spacing {layer} {
    expr {$layer eq "metal3" ? [rule m3.3d] : [metal_rule $layer spacing]}
}

proc ::nakprim::place_rect {instance rect} {
    lassign $rect x1 y1 x2 y2
    set x [dict get $instance x]
    set y [dict get $instance y]
    if {[dict get $instance orient] eq "v"} {
        return [list [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]]
    }
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# What routing needs to know of a cell: its box, pins, metal and ring
proc ::nakprim::cell_view {cell} {
    set shapes [shapes $cell]
    set box [bbox $shapes]
    set metal [dict create]
    set labels {}
    foreach shape $shapes {
        switch -- [lindex $shape 0] {
            paint {
                dict lappend metal [lindex $shape 1] [lrange $shape 2 5]
            }
            label {
                if {[lindex $shape end]} {
                    lappend labels [lrange $shape 1 6]
                }
            }
        }
    }

    # A pin is the largest piece of its layer that holds its label.
    set pins [dict create]
    foreach label $labels {
        lassign $label text layer x1 y1 x2 y2
        set pin [list $x1 $y1 $x2 $y2]
        set area 0
        foreach rect [expr {[dict exists $metal $layer] ? [dict get $metal $layer] : {}}] {
            lassign $rect a b c d
            if {[inside [list $x1 $y1 $x2 $y2] $rect] && ($c - $a) * ($d - $b) > $area} {
                set pin $rect
                set area [expr {($c - $a) * ($d - $b)}]
            }
        }
        dict set pins $text [dict create layer $layer rect $pin label [list $x1 $y1 $x2 $y2]]
    }

    # The ring's metal1 runs round the box, and its label lies on the bottom side.
    set tap [dict get $::nakprim::kit::taps [dict get $cell ring]]
    set net [dict get $tap net]
    lassign $box bx1 by1 bx2 by2
    lassign [dict get $pins $net label] rx1 ry1 rx2 ry2
    set ring [list $rx1 $ry1 $rx2 [expr {$by2 - ($ry1 - $by1)}]]
    dict create name [dict get $cell name] box $box pins $pins metal $metal \
        ring $ring ring_net $net well [dict get $tap well]
}

# Placement
#
# Rows are stacked from the top down with a channel below each, which holds
# one metal2 track for each net that passes. A cell sits on its row's floor,
# or hangs from the row's top when it spans more rows.
proc ::nakprim::place_cells {spec views} {
    set gap [rule route.gap]
    set instances [dict create]
    dict for {name entry} [dict get $spec instances] {
        set cell [dict get $entry cell]
        if {![dict exists $views $cell]} {
            error "nakprim: instance $name: no cell '$cell'"
        }
        set orient [expr {[dict exists $entry orient] ? [dict get $entry orient] : "N"}]
        if {$orient ni {N v}} {
            error "nakprim: instance $name: orientation '$orient' is not N or v"
        }
        set span [expr {[dict exists $entry span] ? [dict get $entry span] : 1}]
        set row [lsearch -exact [dict get $spec rows] [dict get $entry row]]
        if {$row < 0 || $span < 1 || $row + $span > [llength [dict get $spec rows]]} {
            error "nakprim: instance $name: row '[dict get $entry row]' with a span of $span is not within the rows [dict get $spec rows]"
        }
        dict set instances $name [dict create cell $cell row [dict get $entry row] span $span \
            orient $orient x 0 y 0 place [dict get $entry place]]
    }

    # Columns, in the order the spec gives
    dict for {name instance} $instances {
        lassign [dict get $instance place] how value
        set box [place_rect [dict merge $instance {x 0 y 0}] [dict get $views [dict get $instance cell] box]]
        lassign $box x1 y1 x2 y2
        switch -- $how {
            center { set left [expr {[nm $value] - ($x2 - $x1) / 2}] }
            left { set left [nm $value] }
            after - before {
                if {![dict exists $instances $value] || ![dict exists $instances $value left]} {
                    error "nakprim: instance $name: placed $how '$value', which is not placed before it"
                }
                set other [dict get $instances $value]
                if {$how eq "after"} {
                    set left [expr {[dict get $other right] + $gap}]
                } else {
                    set left [expr {[dict get $other left] - $gap - ($x2 - $x1)}]
                }
            }
            default { error "nakprim: instance $name: unknown placement '$how'" }
        }
        dict set instances $name x [expr {$left - $x1}]
        dict set instances $name left $left
        dict set instances $name right [expr {$left + $x2 - $x1}]
    }

    # Rows and channels, from the top down
    set top 0
    set channels [dict create]
    set rows [dict get $spec rows]
    set hanging {}
    foreach row $rows {
        set height 0
        dict for {name instance} $instances {
            if {[dict get $instance row] ne $row} {
                continue
            }
            lassign [dict get $views [dict get $instance cell] box] - y1 - y2
            if {[dict get $instance span] == 1} {
                set height [expr {max($height, $y2 - $y1)}]
            } else {
                lappend hanging $name [expr {$top - ($y2 - $y1)}] [expr {[lsearch $rows $row] + [dict get $instance span] - 1}]
            }
        }
        if {$height == 0} {
            set height [rule route.margin]
        }
        set floor [expr {$top - $height}]
        dict for {name instance} $instances {
            if {[dict get $instance row] eq $row && [dict get $instance span] == 1} {
                dict set instances $name y [origin_y $instance [dict get $views [dict get $instance cell] box] $floor]
            }
        }
        foreach {name bottom last} $hanging {
            if {$last == [lsearch $rows $row]} {
                set floor [expr {min($floor, $bottom)}]
            }
        }

        # The channel below the row
        if {![dict exists $spec channels $row]} {
            error "nakprim: row $row has no channel below it"
        }
        set channel [dict get $spec channels $row]
        set nets [dict get $channel nets]
        set tracks [expr {max(1, [llength $nets])}]
        set height [expr {2 * [rule route.margin] + ($tracks - 1) * [rule route.pitch]}]
        dict set channels [dict get $channel name] [dict create top $floor bottom [expr {$floor - $height}] \
            nets $nets row $row]
        set top [expr {$floor - $height}]
    }

    # Hanging cells
    foreach {name bottom last} $hanging {
        set instance [dict get $instances $name]
        dict set instances $name y [origin_y $instance [dict get $views [dict get $instance cell] box] $bottom]
    }
    list $instances $channels
}

# Origin height that puts a cell's box bottom at the given height
proc ::nakprim::origin_y {instance box bottom} {
    lassign $box - y1 - y2
    expr {[dict get $instance orient] eq "v" ? $bottom + $y2 : $bottom - $y1}
}

proc ::nakprim::placed_box {instances views name} {
    set instance [dict get $instances $name]
    place_rect $instance [dict get $views [dict get $instance cell] box]
}

proc ::nakprim::placed_ring {instances views name} {
    set instance [dict get $instances $name]
    place_rect $instance [dict get $views [dict get $instance cell] ring]
}

proc ::nakprim::track_y {channels channel net} {
    if {![dict exists $channels $channel]} {
        error "nakprim: no channel '$channel'"
    }
    set index [lsearch -exact [dict get $channels $channel nets] $net]
    if {$index < 0} {
        error "nakprim: net $net has no track in channel $channel"
    }
    expr {[dict get $channels $channel top] - [rule route.margin] - $index * [rule route.pitch]}
}

# Supplies
#
# A plate joins facing rings of its net across a channel, and a bridge fills
# the gap between two cells side by side. Both are metal1, with the ring's
# well under them where the ring sits in a well. A plate is a row of straps
# rather than one sheet, so that no metal1 is wide enough for the wide metal
# spacing rules against the cells' own metal.
proc ::nakprim::supply_shapes {spec views instances channels} {
    set overlap [rule route.overlap]
    set strap [rule route.strap]
    set strap_pitch [rule route.strap_pitch]
    set shapes {}
    set plates [dict create]
    set links [dict create]
    foreach item [dict get $spec supplies] {
        lassign $item kind net a b
        switch -- $kind {
            plate {
                if {![dict exists $channels $a]} {
                    error "nakprim: plate $net: no channel '$a'"
                }
                set channel [dict get $channels $a]
                set above {}
                set below {}
                dict for {name instance} $instances {
                    set view [dict get $views [dict get $instance cell]]
                    if {[dict get $view ring_net] ne $net} {
                        continue
                    }
                    set box [placed_box $instances $views $name]
                    if {abs([lindex $box 1] - [dict get $channel top]) < 1} {
                        lappend above $name
                    } elseif {abs([lindex $box 3] - [dict get $channel bottom]) < 1} {
                        lappend below $name
                    }
                }
                set made 0
                foreach upper $above {
                    foreach lower $below {
                        lassign [placed_ring $instances $views $upper] ux1 uy1 ux2
                        lassign [placed_ring $instances $views $lower] lx1 - lx2 ly2
                        set x1 [expr {max($ux1, $lx1)}]
                        set x2 [expr {min($ux2, $lx2)}]
                        if {$x2 - $x1 < [rule m1.1]} {
                            continue
                        }
                        dict lappend links $net [list $upper $lower]
                        foreach offset [spread [expr {$x2 - $x1}] $strap $strap_pitch] {
                            set left [expr {$x1 + $offset}]
                            set plate [list $left [expr {$ly2 - $overlap}] [expr {$left + min($strap, $x2 - $x1)}] [expr {$uy1 + $overlap}]]
                            lappend shapes [list paint metal1 {*}$plate]
                            dict lappend plates $net $plate
                        }
                        set well [dict get $views [dict get $instances $upper cell] well]
                        if {$well ne ""} {
                            lassign [placed_box $instances $views $upper] bx1 by1 bx2
                            lassign [placed_box $instances $views $lower] cx1 - cx2 cy2
                            lappend shapes [list paint $well [expr {max($bx1, $cx1)}] $cy2 [expr {min($bx2, $cx2)}] $by1]
                        }
                        incr made
                    }
                }
                if {!$made} {
                    error "nakprim: plate $net in channel $a faces no pair of $net rings"
                }
            }
            bridge {
                foreach name [list $a $b] {
                    if {![dict exists $instances $name]} {
                        error "nakprim: bridge $net: no instance '$name'"
                    }
                    if {[dict get $views [dict get $instances $name cell] ring_net] ne $net} {
                        error "nakprim: bridge $net: the ring of $name is not on $net"
                    }
                }
                lassign [placed_ring $instances $views $a] ax1 ay1 ax2 ay2
                lassign [placed_ring $instances $views $b] bx1 by1 bx2 by2
                set y1 [expr {max($ay1, $by1)}]
                set y2 [expr {min($ay2, $by2)}]
                if {$bx1 < $ax2 || $y2 - $y1 < [rule m1.1]} {
                    error "nakprim: bridge $net: $b is not right of $a with facing rings"
                }
                # A wide bridge is cut to a strap's height, so that it stays
                # clear of the wide metal spacing rules.
                dict lappend links $net [list $a $b]
                if {$bx1 - $ax2 + 2 * $overlap > $strap && $y2 - $y1 > $strap} {
                    set y1 [expr {($y1 + $y2 - $strap) / 10 * 5}]
                    set y2 [expr {$y1 + $strap}]
                }
                set bridge [list [expr {$ax2 - $overlap}] $y1 [expr {$bx1 + $overlap}] $y2]
                lappend shapes [list paint metal1 {*}$bridge]
                dict lappend plates $net $bridge
                set well [dict get $views [dict get $instances $a cell] well]
                if {$well ne ""} {
                    lassign [placed_box $instances $views $a] - ay1 ax2 ay2
                    lassign [placed_box $instances $views $b] bx1 by1 - by2
                    lappend shapes [list paint $well $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}]]
                }
            }
            default {
                error "nakprim: unknown supply item '$kind'"
            }
        }
    }
    list $shapes $plates $links
}

# Pin access
#
# A pin is left through a via stack up to the riser's metal. The stack goes
# where its pads keep their spacing to every other piece of the cell that
# isn't joined to the pin, nearest the wanted place along the pin.
proc ::nakprim::pin_place {views instances reference} {
    if {![regexp {^([^.]+)\.(.+)$} $reference - name pin]} {
        error "nakprim: '$reference' is not INSTANCE.PIN"
    }
    if {![dict exists $instances $name]} {
        error "nakprim: no instance '$name' for pin $reference"
    }
    set instance [dict get $instances $name]
    set view [dict get $views [dict get $instance cell]]
    if {![dict exists $view pins $pin]} {
        error "nakprim: cell [dict get $instance cell] has no pin '$pin' ($reference)"
    }
    list $instance $view [dict get $view pins $pin]
}

# Pieces of a layer that no via of the cell inside the pin joins to the pin
proc ::nakprim::foreign_pieces {view layer pin_layer pin_rect} {
    set pieces [expr {[dict exists $view metal $layer] ? [dict get $view metal $layer] : {}}]
    set via_type [lindex [lsearch -inline -index 0 $::nakprim::kit::vias $pin_layer] 2]
    if {$via_type eq "" || ![dict exists $view metal $via_type]} {
        return $pieces
    }
    set joined {}
    foreach via [dict get $view metal $via_type] {
        if {[rect_gap $via $pin_rect] >= 0} {
            continue
        }
        foreach rect $pieces {
            if {[rect_gap $rect $via] < 0} {
                lappend joined $rect
            }
        }
    }
    lmap rect $pieces {expr {$rect in $joined ? [continue] : $rect}}
}

proc ::nakprim::pin_access {views instances reference target_y preferred} {
    lassign [pin_place $views $instances $reference] instance view pin
    set layer [dict get $pin layer]
    set rect [dict get $pin rect]
    set riser [expr {$layer eq "metal4" ? "metal4" : "metal3"}]
    set axis [expr {[lindex $rect 2] - [lindex $rect 0] >= [lindex $rect 3] - [lindex $rect 1] ? "x" : "y"}]

    # The pad on the pin's own metal must lie inside the pin.
    set pad [lsearch -inline -index 1 [via_stack 0 0 $layer $riser $axis] $layer]
    if {$pad eq ""} {
        set reach [half [metal_rule $layer width]]
        set pad [list paint $layer -$reach -$reach $reach $reach]
    }
    lassign [lrange $pad 2 5] sx1 sy1 sx2 sy2

    # Places along the pin, in the cell's own coordinates
    lassign $rect x1 y1 x2 y2
    set local_target [expr {[dict get $instance orient] eq "v" ? [dict get $instance y] - $target_y : $target_y - [dict get $instance y]}]
    set y [expr {max($y1 - $sy1, min($y2 - $sy2, $local_target))}]
    set low [expr {$x1 - $sx1}]
    set high [expr {$x2 - $sx2}]
    if {$high < $low} {
        error "nakprim: pin $reference is too small for a via stack"
    }
    set want [expr {$preferred eq "" ? ($low + $high) / 2 : [nm $preferred] - [dict get $instance x]}]
    set want [expr {max($low, min($high, $want))}]
    # Places nearest the wanted one come first. A via of the cell inside the
    # pin is a place too, and our via goes either exactly on a via of the
    # cell or clear of it, since Magic refuses contacts of two cells that
    # overlap in part.
    set step [rule via.step]
    lassign [lsearch -inline -index 0 $::nakprim::kit::vias $layer] - - via_type - - - gap_rule
    set cell_vias [expr {$via_type ne "" && [dict exists $view metal $via_type] ? [dict get $view metal $via_type] : {}}]
    set places {}
    foreach via $cell_vias {
        lassign $via vx1 vy1 vx2 vy2
        if {[inside $via $rect]} {
            set vx [expr {($vx1 + $vx2) / 2}]
            lappend places [list [expr {abs($vx - $want)}] $vx [expr {($vy1 + $vy2) / 2}]]
        }
    }
    lappend places [list 0 $want $y]
    for {set k 1} {$k * $step <= $high - $low} {incr k} {
        foreach x [list [expr {$want - $k * $step}] [expr {$want + $k * $step}]] {
            if {$x >= $low && $x <= $high} {
                lappend places [list [expr {$k * $step}] $x $y]
            }
        }
    }
    set places [lmap entry [lsort -integer -index 0 $places] {lrange $entry 1 2}]
    set via_spacing [expr {$via_type eq "" ? 0 : [rule $gap_rule]}]
    set foreign [dict create]
    foreach shape [via_stack 0 0 $layer $riser $axis] {
        set pad_layer [lindex $shape 1]
        if {$pad_layer ne $layer && [dict exists $::nakprim::kit::metals $pad_layer]} {
            dict set foreign $pad_layer [foreign_pieces $view $pad_layer $layer $rect]
        }
    }

    # The pads above the pin must clear the cell's other pieces.
    foreach place $places {
        lassign $place x y
        set clear 1
        set stack [via_stack $x $y $layer $riser $axis]
        set ours [lsearch -inline -index 1 $stack $via_type]
        foreach via [expr {$ours eq "" ? {} : $cell_vias}] {
            if {[lrange $ours 2 5] ne $via && [rect_gap [lrange $ours 2 5] $via] < $via_spacing} {
                set clear 0
                break
            }
        }
        foreach shape [expr {$clear ? $stack : {}}] {
            set pad_layer [lindex $shape 1]
            if {![dict exists $foreign $pad_layer]} {
                continue
            }
            set pad [lrange $shape 2 5]
            set spacing [piece_spacing $pad_layer]
            foreach piece [dict get $foreign $pad_layer] {
                if {[rect_gap $pad $piece] < $spacing} {
                    set clear 0
                    break
                }
            }
            if {!$clear} {
                break
            }
        }
        if {$clear} {
            set point [place_rect $instance [list $x $y $x $y]]
            return [dict create x [lindex $point 0] y [lindex $point 1] layer $layer riser $riser axis $axis]
        }
    }
    error "nakprim: pin $reference has no place for a via stack clear of the cell's other metal"
}

# A riser's place, in um or midway between two cells side by side
proc ::nakprim::run_place {instances views place} {
    if {[string is double -strict $place]} {
        return [nm $place]
    }
    lassign $place how left right
    if {$how ne "between" || ![dict exists $instances $left] || ![dict exists $instances $right]} {
        error "nakprim: a riser goes at a place in um or {between LEFT RIGHT} of two placed cells, not '$place'"
    }
    set x1 [lindex [placed_box $instances $views $left] 2]
    set x2 [lindex [placed_box $instances $views $right] 0]
    if {$x2 <= $x1} {
        error "nakprim: a riser between $left and $right: $right is not right of $left"
    }
    expr {($x1 + $x2) / 10 * 5}
}

# Nets
#
# A net is a list of items: {pin INSTANCE.PIN CHANNEL ?X?} leaves a pin for a
# channel, {run X CHANNEL CHANNEL ...} joins channels on a riser at X, where X
# may be {between LEFT RIGHT} for the middle of the gap between two cells, and
# {port CHANNEL left|right} takes the net's track to the block's edge and
# labels it there. X is in um. Each shape is kept with its net, and with the
# instance whose pin it reaches, for the spacing check.
proc ::nakprim::route_net {views instances channels net items edges} {
    set riser_width [rule route.riser]
    set shapes {}
    set ends [dict create]
    set owned [dict create]
    set ports [dict create]
    foreach item $items {
        switch -- [lindex $item 0] {
            pin {
                lassign $item - reference channel x
                set y [track_y $channels $channel $net]
                set access [pin_access $views $instances $reference $y $x]
                set x [dict get $access x]
                set riser [dict get $access riser]
                set name [lindex [split $reference .] 0]
                dict set owned $reference $net
                foreach shape [via_stack $x [dict get $access y] [dict get $access layer] $riser [dict get $access axis]] {
                    lappend shapes [list $shape $net $name]
                }
                foreach shape [wire $riser $riser_width [list [list $x [dict get $access y]] [list $x $y]]] {
                    lappend shapes [list $shape $net $name]
                }
                foreach shape [via_stack $x $y metal2 $riser x] {
                    lappend shapes [list $shape $net ""]
                }
                dict lappend ends $channel $x
            }
            run {
                set x [run_place $instances $views [lindex $item 1]]
                set heights {}
                foreach channel [lrange $item 2 end] {
                    set y [track_y $channels $channel $net]
                    lappend heights $y
                    foreach shape [via_stack $x $y metal2 metal3 x] {
                        lappend shapes [list $shape $net ""]
                    }
                    dict lappend ends $channel $x
                }
                if {[llength $heights] < 2} {
                    error "nakprim: net $net: a run joins two channels at least"
                }
                set heights [lsort -integer $heights]
                foreach shape [wire metal3 $riser_width [list [list $x [lindex $heights 0]] [list $x [lindex $heights end]]]] {
                    lappend shapes [list $shape $net ""]
                }
            }
            port {
                lassign $item - channel side
                if {$side ni {left right}} {
                    error "nakprim: net $net: a port goes left or right, not '$side'"
                }
                dict lappend ends $channel [dict get $edges $side]
                dict set ports $net [list $channel $side]
            }
            default {
                error "nakprim: net $net: unknown item '[lindex $item 0]'"
            }
        }
    }

    # Tracks
    set label {}
    dict for {channel places} $ends {
        if {[llength $places] < 2} {
            error "nakprim: net $net has a single connection in channel $channel"
        }
        set places [lsort -integer $places]
        set y [track_y $channels $channel $net]
        set reach [expr {[half [rule via2.area]] + [rule via2.lower] - [half [rule route.track]]}]
        set x1 [expr {[lindex $places 0] - $reach}]
        set x2 [expr {[lindex $places end] + $reach}]
        foreach shape [wire metal2 [rule route.track] [list [list $x1 $y] [list $x2 $y]]] {
            lappend shapes [list $shape $net ""]
        }
        if {[dict exists $ports $net] && [lindex [dict get $ports $net] 0] eq $channel} {
            set half_track [half [rule route.track]]
            if {[lindex [dict get $ports $net] 1] eq "left"} {
                set label [list label $net metal2 $x1 [expr {$y - $half_track}] [expr {$x1 + 1000}] [expr {$y + $half_track}] 1]
            } else {
                set label [list label $net metal2 [expr {$x2 - 1000}] [expr {$y - $half_track}] $x2 [expr {$y + $half_track}] 1]
            }
        }
    }
    list $shapes $owned $label
}

# Spacing of the block's own metal, between nets and to the cells' pieces
proc ::nakprim::route_findings {shapes views instances owned} {
    set findings {}
    set metals [dict keys $::nakprim::kit::metals]

    # Cell pieces, with the net of those that are pins
    set pieces {}
    dict for {name instance} $instances {
        set view [dict get $views [dict get $instance cell]]
        foreach layer {metal2 metal3 metal4} {
            if {![dict exists $view metal $layer]} {
                continue
            }
            set pin_nets {}
            dict for {pin entry} [dict get $view pins] {
                if {[dict get $entry layer] eq $layer && [dict exists $owned $name.$pin]} {
                    lappend pin_nets [dict get $entry rect] [dict get $owned $name.$pin]
                }
            }
            foreach rect [dict get $view metal $layer] {
                set net ""
                foreach {pin_rect pin_net} $pin_nets {
                    if {$rect eq $pin_rect} {
                        set net $pin_net
                    }
                }
                lappend pieces [list $layer [place_rect $instance $rect] $net $name]
            }
        }
    }

    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] shape net owner
        set layer [lindex $shape 1]
        if {$layer ni $metals || $layer eq "metal1"} {
            continue
        }
        set rect [lrange $shape 2 5]
        set spacing [metal_rule $layer spacing]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other other_net
            if {$other_net eq $net || [lindex $other 1] ne $layer} {
                continue
            }
            if {[rect_gap $rect [lrange $other 2 5]] < $spacing} {
                lappend findings "$layer of $net comes within [expr {$spacing / 1000.0}] um of $other_net near ([expr {[lindex $rect 0] / 1000.0}], [expr {[lindex $rect 1] / 1000.0}]) um"
            }
        }
        foreach piece $pieces {
            lassign $piece piece_layer piece_rect piece_net piece_owner
            if {$piece_layer ne $layer || $piece_net eq $net || ($owner ne "" && $owner eq $piece_owner)} {
                continue
            }
            set wide [piece_spacing $layer]
            if {[rect_gap $rect $piece_rect] < $wide} {
                set what [expr {$piece_net eq "" ? "a piece" : "the $piece_net pin"}]
                lappend findings "$layer of $net comes within [expr {$wide / 1000.0}] um of $what of $piece_owner near ([expr {[lindex $rect 0] / 1000.0}], [expr {[lindex $rect 1] / 1000.0}]) um"
            }
        }
    }
    lsort -unique $findings
}

# The whole block: placed instances, its own shapes and the findings
proc ::nakprim::assemble {spec cells} {
    set views [dict create]
    foreach cell $cells {
        dict set views [dict get $cell name] [cell_view $cell]
    }
    foreach key {rows channels instances supplies nets ports} {
        if {![dict exists $spec $key]} {
            error "nakprim: the block's spec has no '$key'"
        }
    }
    lassign [place_cells $spec $views] instances channels

    set x1 inf
    set x2 -inf
    dict for {name instance} $instances {
        lassign [placed_box $instances $views $name] a - c
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $c)}]
    }
    set edges [dict create left $x1 right $x2]

    lassign [supply_shapes $spec $views $instances $channels] shapes plates links
    set tagged {}
    foreach shape $shapes {
        lappend tagged [list $shape supply ""]
    }
    set owned [dict create]
    set labels [dict create]
    dict for {net items} [dict get $spec nets] {
        lassign [route_net $views $instances $channels $net $items $edges] net_shapes net_owned label
        lappend tagged {*}$net_shapes
        set owned [dict merge $owned $net_owned]
        if {$label ne ""} {
            dict set labels $net $label
        }
    }
    dict for {net rects} $plates {
        if {![dict exists $labels $net]} {
            dict set labels $net [list label $net metal1 {*}[lindex $rects 0] 1]
        }
    }

    # Port labels in the order of the spec
    set port_shapes {}
    foreach port [dict get $spec ports] {
        if {![dict exists $labels $port]} {
            error "nakprim: port $port has no labelled wire or plate"
        }
        lappend port_shapes [dict get $labels $port]
    }

    set findings [route_findings $tagged $views $instances $owned]
    dict create instances $instances channels $channels views $views \
        shapes [concat [lmap item $tagged {lindex $item 0}] $port_shapes] \
        tagged $tagged owned $owned findings $findings edges $edges links $links
}
