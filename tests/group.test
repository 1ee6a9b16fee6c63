# Current mirror and centroid pair: dicts, netlists, built layouts
source [file join [file dirname [info script]] common.tcl]

set build [file join $scratch build]
file mkdir $build
if {[testConstraint magic]} {
    draw $build [list [file join $root cells mirror_nfet.tcl] [file join $root cells centroid_nfet.tcl] \
        [file join $root cells opamp_input_pair.tcl]]
}

# Dict validation
foreach key {primitive kit device pattern dummies ring diode devices} {
    test missing-mirror-$key "mirror without $key is refused" -body {
        refusal mirror_$key [dict remove [base_mirror] $key]
    } -match glob -result "*key '$key'*missing*"
}

foreach key {primitive kit device pattern dummies ring devices} {
    test missing-pair-$key "pair without $key is refused" -body {
        refusal pair_$key [dict remove [base_pair] $key]
    } -match glob -result "*key '$key'*missing*"
}

test missing-pair-device-key "a pair device without w is refused" -body {
    set cell [base_pair]
    dict unset cell devices MB w
    refusal pair_no_w $cell
} -match glob -result "*key 'devices.MB.w'*missing*"

test missing-mirror-upper "a composite without its upper part is refused" -body {
    set cell [base_mirror]
    dict unset cell devices MB upper
    refusal mirror_no_upper $cell
} -match glob -result "*key 'upper'*missing*"

test mirror-accepted "the sample mirror is accepted" -body {
    refusal mirror_good [base_mirror]
} -result accepted

test pair-accepted "the sample pair is accepted" -body {
    refusal pair_good [base_pair]
} -result accepted

test pair-odd-units "common centroid of two devices with one two-finger unit each is refused" -body {
    set cell [base_pair]
    dict set cell devices MA fingers 2
    dict set cell devices MB fingers 2
    refusal pair_odd $cell
} -match glob -result "*key 'pattern'*can't place MA and MB*odd count*"

test mirror-odd-one "common centroid with one odd unit count takes the middle" -body {
    set cell [base_mirror]
    dict set cell devices MB lower fingers 2
    dict set cell devices MB upper fingers 4
    refusal mirror_odd_one $cell
} -result accepted

test pair-upper-halves "an upper part that can't split into two even halves is refused" -body {
    set cell [base_pair]
    dict set cell devices {
        MA {lower {w 5 l 1 fingers 4 m 1 nets {d XA g GA s S}} upper {w 5 l 0.5 fingers 6 m 1 nets {d DA g GA s XA}}}
        MB {lower {w 5 l 1 fingers 4 m 1 nets {d XB g GB s S}} upper {w 5 l 0.5 fingers 6 m 1 nets {d DB g GB s XB}}}
    }
    refusal pair_halves $cell
} -match glob -result "*key 'pattern'*divisible by 4, not 6*"

test pair-interdigitated "a pair drawn interdigitated is refused" -body {
    refusal pair_inter [dict merge [base_pair] {pattern interdigitated}]
} -match glob -result "*key 'pattern'*drawn common_centroid*"

test pair-unequal "a pair of unequal devices is refused" -body {
    set cell [base_pair]
    dict set cell devices MB l 2.5
    refusal pair_unequal $cell
} -match glob -result "*key 'devices'*must be of one size*"

test pair-three "a pair of three devices is refused" -body {
    set cell [base_pair]
    dict set cell devices MC {w 5 l 2 fingers 4 m 1 nets {d DC g GC s S}}
    refusal pair_three $cell
} -match glob -result "*key 'devices'*two devices, not 3*"

test pair-odd-fingers "an odd finger count is refused" -body {
    set cell [base_pair]
    dict set cell devices MA fingers 3
    refusal pair_odd_fingers $cell
} -match glob -result "*key 'devices.MA.fingers'*even*"

test pair-narrow "a shared row too narrow for a second drain strap is refused" -body {
    set cell [base_pair]
    dict set cell devices MA w 0.5
    dict set cell devices MB w 0.5
    refusal pair_narrow $cell
} -match glob -result "*key 'devices'*room for 0 metal2 drain straps, not 1*"

test pair-no-dummies "a pair without dummies is refused" -body {
    refusal pair_no_dummies [dict merge [base_pair] {dummies 0}]
} -match glob -result "*key 'dummies'*at least 1 dummy*"

test pair-not-dict "devices that are no dict are refused" -body {
    refusal pair_garbled [dict merge [base_pair] {devices {MA}}]
} -match glob -result "*key 'devices'*at least one device*"

test mirror-gates "a mirror with two gate nets is refused" -body {
    set cell [base_mirror]
    dict set cell devices MB lower nets g IN2
    dict set cell devices MB upper nets g IN2
    refusal mirror_gates $cell
} -match glob -result "*key 'devices'*gates must be one net*"

test mirror-sources "a mirror with two source nets is refused" -body {
    set cell [base_mirror]
    dict set cell devices MB lower nets s VSS2
    refusal mirror_sources $cell
} -match glob -result "*key 'devices'*sources must be one net*"

test mirror-diode-drain "a diode whose drain is not the gate is refused" -body {
    refusal mirror_diode [dict merge [base_mirror] {diode MB}]
} -match glob -result "*key 'diode'*drain on the gate net IN, not OUT*"

test mirror-unknown-diode "a diode that names no device is refused" -body {
    refusal mirror_unknown [dict merge [base_mirror] {diode MC}]
} -match glob -result "*key 'diode'*no device 'MC'*"

test mirror-no-diode "a bank of outputs with no diode must not tie a drain to the gate" -body {
    refusal mirror_bank [dict merge [base_mirror] {diode {}}]
} -match glob -result "*key 'devices'*MA is not the diode*"

test mirror-one-device "a mirror of one device is refused" -body {
    set cell [base_mirror]
    dict unset cell devices MB
    refusal mirror_one $cell
} -match glob -result "*key 'devices'*at least two devices, not 1*"

test mirror-internal "a composite whose internal node is its gate is refused" -body {
    set cell [base_mirror]
    dict set cell devices MB lower nets d IN
    dict set cell devices MB upper nets s IN
    refusal mirror_internal $cell
} -match glob -result "*key 'devices.MB.nets'*internal node IN*"

test mirror-of-capacitors "a mirror of MiM capacitors is refused" -body {
    refusal mirror_mim [dict merge [base_mirror] {device cap_mim_m3_1}]
} -match glob -result "*key 'device'*cap_mim_m3_1 is no transistor*"

test mirror-pmos-in-ptap "a PMOS mirror in a substrate ring is refused" -body {
    refusal mirror_pmos [dict merge [base_mirror] {device pfet_01v8_lvt}]
} -match glob -result "*key 'ring'*needs a ntap ring*"

# Unit order
test order-abba "common centroid of two by two units is ABBA" -body {
    nakprim::unit_order {A 2 B 2} common_centroid
} -result {A B B A}

# Mean place of each device's units, as offsets from the row's middle
proc unit_centres {order} {
    set middle [expr {([llength $order] - 1) / 2.0}]
    set sums [dict create]
    set index 0
    foreach id $order {
        dict lappend sums $id [expr {$index - $middle}]
        incr index
    }
    lsort -stride 2 [dict map {id places} $sums {expr {[tcl::mathop::+ {*}$places] / double([llength $places])}}]
}

test order-odd-middle "an odd unit count takes the middle, both devices centred" -body {
    set order [nakprim::unit_order {A 2 B 3} common_centroid]
    list [lindex $order 2] [unit_centres $order]
} -result {B {A 0.0 B 0.0}}

test order-odd-middle-swapped "the same counts in the other order" -body {
    set order [nakprim::unit_order {B 3 A 2} common_centroid]
    list [lindex $order 2] [unit_centres $order]
} -result {B {A 0.0 B 0.0}}

test order-two-odd "two odd unit counts can't be centred" -body {
    nakprim::unit_order {A 1 B 3} common_centroid
} -returnCodes error -match glob -result "*more than one device with an odd unit count*"

test order-interdigitated "interdigitated spreads the larger count" -body {
    nakprim::unit_order {A 1 B 2} interdigitated
} -result {B A B}

# Netlists
test mirror-ports "the mirror's ports are its drains, gate, internal nodes and ring" -body {
    set text [nakprim::netlist [nakprim::read_cell [file join $root cells mirror_nfet.tcl]] cells/mirror_nfet.tcl]
    list [lindex [split $text \n] 1] [regexp -all -line {^XMA[LU]\d+ } $text] [regexp -all -line {^XMB[LU]\d+ } $text]
} -result {{.subckt mirror_nfet IN XIN OUT XOUT VSS} 20 20}

test pair-netlist "the pair's netlist equals the hand-written one" -body {
    nakprim::netlist [nakprim::read_cell [file join $root cells centroid_nfet.tcl]] cells/centroid_nfet.tcl
} -result [read_file [file join $root tests cases centroid_nfet.spice]]

# Ring and dummy check on built layouts, with one part taken out of the .mag
proc mag_without {path name test} {
    set layout [nakprim::read_mag $path]
    set kept {}
    set layer ""
    set scale 1.0
    foreach line [split [read_file $path] \n] {
        regexp {^magscale (\d+) (\d+)$} $line - numerator denominator
        if {[info exists denominator]} {
            set scale [expr {double($numerator) / $denominator}]
        }
        if {[regexp {^<< (\S+) >>$} $line - layer]} {
            lappend kept $line
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - x1 y1 x2 y2]
                && [{*}$test $layout $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]]} {
            continue
        }
        lappend kept $line
    }
    write_file [file join $::scratch $name.mag] [join $kept \n]
}

# Tap left of the ring's inner edge
proc left_ring_side {layout layer rect} {
    lassign [lindex [nakprim::markers $layout nakprim_ring] 0] ix1
    expr {$layer in $::nakprim::kit::tap_layers && [lindex $rect 2] <= $ix1}
}

# Gate left of the top row's first active finger, within a dummy's reach
proc left_dummy {layout layer rect} {
    set rows [lsort -real -index 1 [nakprim::markers $layout nakprim_row]]
    lassign [lindex $rows end] rx1 ry1 rx2 ry2
    lassign $rect x1 y1 x2 y2
    expr {$layer in $::nakprim::kit::gate_layers && $x2 <= $rx1 && $y1 < $ry2 && $y2 > $ry1}
}

proc findings {path} {
    join [dict get [nakprim::check_layout $path] findings] \n
}

foreach cell {mirror_nfet centroid_nfet} {
    test built-$cell "the built $cell passes the ring, dummy and centroid check" -constraints magic -body {
        findings [file join $build mag $cell.mag]
    } -result {}

    test ring-side-$cell "$cell with the left ring side taken out fails" -constraints magic -body {
        findings [mag_without [file join $build mag $cell.mag] ${cell}_open left_ring_side]
    } -match glob -result "*ring around*is open near*"

    test dummy-$cell "$cell with the top row's left dummy taken out fails" -constraints magic -body {
        findings [mag_without [file join $build mag $cell.mag] ${cell}_no_dummy left_dummy]
    } -match glob -result "*has no dummy finger at its left end*"
}

# Centroids from the built layouts, two sizes
foreach cell {centroid_nfet opamp_input_pair} {
    test centroid-$cell "the centroids of both devices of $cell coincide within a grid unit" -constraints magic -body {
        set layout [nakprim::read_mag [file join $build mag $cell.mag]]
        set centres [nakprim::centroids $layout [lindex [nakprim::markers $layout nakprim_centroid] 0]]
        lassign [dict values $centres] a b
        list [dict size $centres] [expr {abs([lindex $a 0] - [lindex $b 0]) <= 1 && abs([lindex $a 1] - [lindex $b 1]) <= 1}] \
            [nakprim::centroid_findings $layout $cell]
    } -result {2 1 {}}
}

# A row built in AABB order, its part markers written to a layout
proc row_labels {name units} {
    set info [dict get $::nakprim::kit::devices nfet_01v8_lvt]
    set plan [dict create level {} column {} strap {}]
    foreach id [lsort -unique $units] index {0 1} {
        if {$id ne ""} {
            dict set plan level $id $index
            dict set plan column $id $index
            dict set plan strap $id $index
        }
    }
    set drawn [nakprim::row 0 0 5000 2000 $units 1 $info $plan]
    set labels {}
    foreach shape [dict get $drawn shapes] {
        if {[lindex $shape 0] eq "label" && [string match nakprim_part:* [lindex $shape 1]]} {
            lassign $shape - text - x1 y1 x2 y2
            lappend labels [list comment [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}] $text]
        }
    }
    lappend labels {comment -2000 -2000 8000 3000 nakprim_centroid}
    write_mag [file join $::scratch $name.mag] {} $labels
}

# Units of two fingers at a pitch of 2 + 0.28 um put B four pitches right of A.
test centroid-aabb "an order built as AABB is reported as not centred, by four finger pitches" -body {
    set path [row_labels aabb {MA MA MB MB}]
    nakprim::centroid_findings [nakprim::read_mag $path] aabb
} -match glob -result "*centroids of MA and MB differ by (9.120, 0.000) um*"

test centroid-bbaa "the order BBAA is reported with the opposite sign" -body {
    set path [row_labels bbaa {MB MB MA MA}]
    nakprim::centroid_findings [nakprim::read_mag $path] bbaa
} -match glob -result "*centroids of MA and MB differ by (-9.120, 0.000) um*"

test centroid-abba "the same row built as ABBA is centred" -body {
    set path [row_labels abba {MA MB MB MA}]
    nakprim::centroid_findings [nakprim::read_mag $path] abba
} -result {}

test centroid-lone "a centroid marker over one device fails" -body {
    set path [row_labels lone {MA MA}]
    nakprim::centroid_findings [nakprim::read_mag $path] lone
} -match glob -result "*holds 1 device*"

file delete -force $scratch
cleanupTests
