# Routing part: wires, via stacks, pins and spacing
source [file join [file dirname [info script]] common.tcl]

proc um {value} {
    expr {$value * 1000}
}

# Wires
test route-wire-width-under "a wire just under the layer's minimum width is refused" -body {
    nakprim::wire metal3 290 {{0 0} {5000 0}}
} -returnCodes error -match glob -result "*metal3 wire of 0.29 um is under the layer's minimum width of 0.3 um*"

test route-wire-width-at "a wire at the minimum width is drawn" -body {
    nakprim::wire metal3 300 {{0 0} {5000 0}}
} -result {{paint metal3 -150 -150 5150 150}}

test route-wire-metal1-under "the minimum comes from the layer, metal1 at 0.14 um" -body {
    nakprim::wire metal1 130 {{0 0} {0 2000}}
} -returnCodes error -match glob -result "*under the layer's minimum width of 0.14 um*"

test route-wire-l "an L-shaped wire is two rectangles that meet at the corner" -body {
    nakprim::wire metal2 300 {{0 0} {2000 0} {2000 3000}}
} -result {{paint metal2 -150 -150 2150 150} {paint metal2 1850 -150 2150 3150}}

test route-wire-diagonal "a diagonal segment is refused" -body {
    nakprim::wire metal2 300 {{0 0} {2000 1000}}
} -returnCodes error -match glob -result "*is not straight*"

test route-wire-four-points "a wire of four points is refused" -body {
    nakprim::wire metal2 300 {{0 0} {2000 0} {2000 1000} {3000 1000}}
} -returnCodes error -match glob -result "*straight or L-shaped*"

test route-wire-layer "a layer that is no routing layer is refused" -body {
    nakprim::wire poly 300 {{0 0} {2000 0}}
} -returnCodes error -match glob -result "*'poly' is no routing layer*"

# Via stacks
proc stack_layer {stack layer} {
    set found [lsearch -all -inline -index 1 $stack $layer]
    if {[llength $found] != 1} {
        error "stack has [llength $found] shapes on $layer"
    }
    lrange [lindex $found 0] 2 5
}

# Overlap of a pad beyond a cut on the four sides: left, bottom, right, top
proc overlaps {pad cut} {
    lassign $pad px1 py1 px2 py2
    lassign $cut cx1 cy1 cx2 cy2
    list [expr {$cx1 - $px1}] [expr {$cy1 - $py1}] [expr {$px2 - $cx2}] [expr {$py2 - $cy2}]
}

# Every via's metal below and above holds it with its rule, in one direction
# at least for the directional rules, and each pad meets the layer's area.
proc stack_findings {stack} {
    set findings {}
    foreach via $::nakprim::kit::vias {
        lassign $via lower upper type area lower_over upper_over
        set cuts [lsearch -all -inline -index 1 $stack $type]
        foreach cut $cuts {
            set cut [lrange $cut 2 5]
            lassign $cut x1 y1 x2 y2
            if {$x2 - $x1 != [nakprim::rule $area] || $y2 - $y1 != [nakprim::rule $area]} {
                lappend findings "$type is not [nakprim::rule $area] nm square"
            }
            foreach layer [list $lower $upper] over [list [nakprim::rule $lower_over] [nakprim::rule $upper_over]] {
                lassign [overlaps [stack_layer $stack $layer] $cut] left bottom right top
                set across [expr {min($left, $right) >= $over}]
                set along [expr {min($bottom, $top) >= $over}]
                if {min($left, $bottom, $right, $top) < 0 || !($across || $along)} {
                    lappend findings "$layer holds $type by $left $bottom $right $top nm, under $over"
                }
                if {$layer eq $upper && $upper_over > 0 && $type ne "via1" && !($across && $along)} {
                    lappend findings "$layer holds $type by $left $bottom $right $top nm, under $over all round"
                }
            }
        }
    }
    foreach layer [dict keys $::nakprim::kit::metals] {
        foreach shape [lsearch -all -inline -index 1 $stack $layer] {
            lassign [lrange $shape 2 5] x1 y1 x2 y2
            if {($x2 - $x1) * ($y2 - $y1) < [nakprim::metal_rule $layer area]} {
                lappend findings "$layer pad of [expr {($x2 - $x1) * ($y2 - $y1)}] nm2 is under the area rule"
            }
        }
    }
    return $findings
}

test route-stack-enclosure "a stack from metal1 to metal4 holds each via on every layer it crosses" -body {
    set stack [nakprim::via_stack 0 0 metal1 metal4 x]
    list [lmap shape $stack {lindex $shape 1}] [stack_findings $stack]
} -result {{via1 via2 via3 metal1 metal2 metal3 metal4} {}}

test route-stack-enclosure-y "the same along y" -body {
    stack_findings [nakprim::via_stack 1000 -2000 metal1 metal4 y]
} -result {}

test route-stack-order "a stack given from the top down is the same stack" -body {
    expr {[nakprim::via_stack 0 0 metal4 metal2 x] eq [nakprim::via_stack 0 0 metal2 metal4 x]}
} -result 1

test route-stack-lone-pad "the metal3 pad between metal2 and metal4 meets the area rule alone" -body {
    set pad [stack_layer [nakprim::via_stack 0 0 metal2 metal4 x] metal3]
    lassign $pad x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1) >= 240000}
} -result 1

test route-stack-finding "the enclosure check finds a metal1 pad cut short by 5 nm at one end" -body {
    set stack [nakprim::via_stack 0 0 metal1 metal2 x]
    set index [lsearch -index 1 $stack metal1]
    lassign [lindex $stack $index] - - x1 y1 x2 y2
    lset stack $index [list paint metal1 $x1 $y1 [expr {$x2 - 5}] $y2]
    stack_findings $stack
} -result {{metal1 holds via1 by 30 0 25 0 nm, under 30} {metal1 pad of 81900 nm2 is under the area rule}}

test route-stack-one-layer "a stack on one layer draws nothing" -body {
    nakprim::via_stack 0 0 metal3 metal3 x
} -result {}

# Pins
set compensation [nakprim::read_cell [file join $root cells opamp_compensation.tcl]]
set tail [nakprim::read_cell [file join $root cells opamp_tail.tcl]]
set views [dict create opamp_tail [nakprim::cell_view $tail] opamp_compensation [nakprim::cell_view $compensation]]
set instances [dict create tail [dict create cell opamp_tail x 0 y 0 orient N]]

test route-pin-unknown "a route to a pin that the cell doesn't have is refused" -body {
    nakprim::pin_access $views $instances tail.XA -10000 ""
} -returnCodes error -match glob -result "*cell opamp_tail has no pin 'XA' (tail.XA)*"

test route-pin-no-instance "a route to an instance that isn't placed is refused" -body {
    nakprim::pin_access $views $instances mirror.MD -10000 ""
} -returnCodes error -match glob -result "*no instance 'mirror'*"

test route-pin-reference "a pin reference without a dot is refused" -body {
    nakprim::pin_access $views $instances TAIL -10000 ""
} -returnCodes error -match glob -result "*'TAIL' is not INSTANCE.PIN*"

test route-pin-inside "the access lies on the pin, nearest the wanted place" -body {
    set access [nakprim::pin_access $views $instances tail.TAIL -10000 5]
    set pin [dict get $views opamp_tail pins TAIL rect]
    lassign $pin x1 y1 x2 y2
    list [expr {[dict get $access x] >= $x1 && [dict get $access x] <= $x2 && [dict get $access y] >= $y1 && [dict get $access y] <= $y2}] \
        [expr {abs([dict get $access x] - 5000) <= 1000}] [dict get $access layer] [dict get $access riser]
} -result {1 1 metal1 metal3}

test route-pin-plate "a MiM top plate's spine is left on metal4" -body {
    dict get [nakprim::cell_view $compensation] pins XB layer
} -result metal4

test route-pin-largest "a pin is the largest piece of its layer that holds its label" -body {
    set pin [dict get $views opamp_compensation pins OUT]
    lassign [dict get $pin rect] x1 y1 x2 y2
    lassign [dict get $pin label] a b c d
    list [dict get $pin layer] [expr {($x2 - $x1) > 10 * ($c - $a)}]
} -result {metal3 1}

# Spacing between nets
proc tagged {layer x1 y1 x2 y2 net} {
    list [list paint $layer $x1 $y1 $x2 $y2] $net ""
}

test route-spacing-under "metal3 of two nets 5 nm under the spacing rule is a finding" -body {
    llength [nakprim::route_findings [list [tagged metal3 0 0 300 5000 A] [tagged metal3 595 0 895 5000 B]] {} {} {}]
} -result 1

test route-spacing-at "metal3 of two nets at the spacing rule is no finding" -body {
    nakprim::route_findings [list [tagged metal3 0 0 300 5000 A] [tagged metal3 600 0 900 5000 B]] {} {} {}
} -result {}

test route-spacing-order "the finding does not depend on the order of the shapes" -body {
    llength [nakprim::route_findings [list [tagged metal3 595 0 895 5000 B] [tagged metal3 0 0 300 5000 A]] {} {} {}]
} -result 1

test route-spacing-same-net "metal of one net may touch" -body {
    nakprim::route_findings [list [tagged metal2 0 0 300 5000 A] [tagged metal2 100 0 400 5000 A]] {} {} {}
} -result {}

test route-spacing-layers "metal of two nets on two layers may cross" -body {
    nakprim::route_findings [list [tagged metal2 0 0 300 5000 A] [tagged metal3 -1000 1000 2000 1300 B]] {} {} {}
} -result {}

test route-spacing-cell "our metal2 near a cell's metal2 is a finding" -body {
    set instances [dict create tail [dict create cell opamp_tail x 0 y 0 orient N]]
    set piece [lindex [dict get $views opamp_tail metal metal2] 0]
    lassign $piece x1 y1 x2 y2
    set findings [nakprim::route_findings [list [tagged metal2 [expr {$x2 + 100}] $y1 [expr {$x2 + 400}] $y2 A]] $views $instances {}]
    string match "*of tail*" $findings
} -result 1

test route-flip "a cell flipped upside down keeps its box" -body {
    nakprim::place_rect [dict create x 1000 y 5000 orient v] {0 100 200 300}
} -result {1000 4700 1200 4900}

cleanupTests
