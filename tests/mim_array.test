# MiM array: validation, netlist, common-centroid order and the dummy check
source [file join [file dirname [info script]] common.tcl]

proc base_mim {} {
    dict create primitive mim_array kit sky130 device cap_mim_m3_1 \
        pattern common_centroid ring ptap unit {w 10 l 10} rows 3 columns 5 \
        capacitors {
            CC1 {units 2 nets {top XB bottom OUT}}
            CC2 {units 9 nets {top XM bottom OUT}}
        }
}

proc mim_with {args} {
    set cell [base_mim]
    foreach {path value} $args {
        dict set cell {*}$path $value
    }
    return $cell
}

# Centroid of each capacitor's part markers, and of the active grid, in nm
proc centroids {cell} {
    set sums [dict create]
    foreach shape [nakprim::shapes [dict merge $cell {name centroid}]] {
        lassign $shape kind text type x1 y1 x2 y2
        if {$kind ne "label"} {
            continue
        }
        if {[regexp {^nakprim_part:(.+)$} $text - name]} {
            dict lappend sums $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        } elseif {[string match nakprim_array:* $text]} {
            set centre [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    set result [dict create grid $centre]
    dict for {name coordinates} $sums {
        set sx 0.0
        set sy 0.0
        foreach {x y} $coordinates {
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        set n [expr {[llength $coordinates] / 2}]
        dict set result $name [list [expr {$sx / $n}] [expr {$sy / $n}] $n]
    }
    return $result
}

# Largest distance, in nm, between the centre of the grid and a capacitor's centroid
proc centroid_spread {cell} {
    set found [centroids $cell]
    lassign [dict get $found grid] gx gy
    set worst 0.0
    dict for {name centroid} [dict remove $found grid] {
        lassign $centroid x y
        set worst [expr {max($worst, hypot($x - $gx, $y - $gy))}]
    }
    return $worst
}

# A built .mag with the rects of some layers inside a window (in um) left out
proc drop_rects {path layers window} {
    lassign [lmap value $window {expr {round($value * 200)}}] wx1 wy1 wx2 wy2
    set layer ""
    set kept {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line - layer]} {
            lappend kept $line
            continue
        }
        if {$layer in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - x1 y1 x2 y2]
                && $x1 >= $wx1 && $y1 >= $wy1 && $x2 <= $wx2 && $y2 <= $wy2} {
            continue
        }
        lappend kept $line
    }
    write_file $path [join $kept \n]
}

# Validation
foreach key $nakprim::keys(mim_array) {
    test mim-missing-$key "a MiM array without $key is refused" -body {
        refusal mim_missing_$key [dict remove [base_mim] $key]
    } -match glob -result "*key '$key'*missing*"
}

test mim-accepted "the op-amp's compensation dict is accepted" -body {
    refusal mim_base [base_mim]
} -result accepted

test mim-unknown-device "an unknown device is refused" -body {
    refusal mim_unknown [mim_with device cap_mim_m3_9]
} -match glob -result "*key 'device'*unknown device 'cap_mim_m3_9'*"

test mim-mos-device "a transistor is no MiM unit" -body {
    refusal mim_mos [mim_with device nfet_01v8_lvt]
} -match glob -result "*key 'device'*no MiM capacitor*"

test mim-unit-under "a unit of 1.995 um is under the kit's 2 um" -body {
    refusal mim_under [mim_with {unit w} 1.995]
} -match glob -result "*key 'unit.w'*under the minimum of 2.0 um*"

test mim-unit-minimum "a unit of 2 x 2 um is accepted" -body {
    refusal mim_minimum [mim_with unit {w 2 l 2}]
} -result accepted

test mim-unit-over "a unit over the generator's 30 um is refused" -body {
    refusal mim_over [mim_with {unit l} 30.5]
} -match glob -result "*key 'unit.l'*over the maximum of 30.0 um*"

test mim-unit-off-grid "a unit off the 5 nm grid is refused" -body {
    refusal mim_off_grid [mim_with {unit l} 10.002]
} -match glob -result "*key 'unit.l'*off the 0.005 um grid*"

test mim-unit-missing "a unit without l is refused" -body {
    refusal mim_no_l [mim_with unit {w 10}]
} -match glob -result "*key 'unit.l'*missing*"

test mim-too-many "13 units don't fit a 3 x 4 grid" -body {
    refusal mim_full [mim_with columns 4 {capacitors CC1 units} 4]
} -match glob -result "*key 'capacitors'*13 units don't fit the 3 x 4 grid of 12 slots*"

test mim-two-odd "two odd counts can't share one centre" -body {
    refusal mim_two_odd [mim_with {capacitors CC1 units} 3]
} -match glob -result "*key 'pattern'*can't place CC1 and CC2*odd*"

test mim-no-centre "an odd count on a grid with no centre slot is refused" -body {
    refusal mim_no_centre [mim_with rows 2 columns 6]
} -match glob -result "*key 'pattern'*centre slot, which a 2 x 6 grid has not*"

test mim-two-bottoms "capacitors with different bottom nets are refused" -body {
    refusal mim_bottoms [mim_with {capacitors CC2 nets bottom} N1]
} -match glob -result "*key 'capacitors'*share the bottom plate, not OUT, N1*"

test mim-same-top "two capacitors on one top net are refused" -body {
    refusal mim_tops [mim_with {capacitors CC2 nets top} XB]
} -match glob -result "*key 'capacitors'*top net of its own*"

test mim-plate-ring-net "a plate on the ring's net is refused" -body {
    refusal mim_vss [mim_with {capacitors CC1 nets bottom} VSS {capacitors CC2 nets bottom} VSS]
} -match glob -result "*key 'capacitors.CC1.nets'*ring's net VSS*"

test mim-units-missing "a capacitor without units is refused" -body {
    set cell [base_mim]
    dict unset cell capacitors CC1 units
    refusal mim_no_units $cell
} -match glob -result "*key 'capacitors.CC1.units'*missing*"

test mim-three "a third capacitor is refused" -body {
    refusal mim_three [mim_with {capacitors CC3} {units 2 nets {top N1 bottom OUT}}]
} -match glob -result "*key 'capacitors'*at most two top nets*"

test mim-pattern "an interdigitated array is refused" -body {
    refusal mim_pattern [mim_with pattern interdigitated]
} -match glob -result "*key 'pattern'*drawn common_centroid*"

test mim-column "a single column with inner dummies is refused" -body {
    refusal mim_column [mim_with rows 13 columns 1]
} -match glob -result "*key 'columns'*2 inner dummy units*"

test mim-ring-unknown "a ring type other than ptap or ntap is refused" -body {
    refusal mim_ring [mim_with ring deepnwell]
} -match glob -result "*key 'ring'*unknown ring type 'deepnwell'*"

test mim-ring-ntap "an ntap ring is accepted" -body {
    refusal mim_ntap [mim_with ring ntap]
} -result accepted

# Netlist and ports
test mim-netlist "a small array gets one instance an active unit, top plate first" -body {
    set cell [dict merge [base_mim] {rows 3 columns 1 unit {w 5 l 4}
        capacitors {CA {units 1 nets {top TA bottom BOT}} CB {units 2 nets {top TB bottom BOT}}}}]
    nakprim::netlist [dict merge $cell {name small}] cells/small.tcl
} -result {* small, generated by nakprim from cells/small.tcl
.subckt small TA TB BOT VSS
XCA_0 TA BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=4
XCB_0 TB BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=4
XCB_1 TB BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=4
.ends small
}

test mim-ports "ports are the top nets, the bottom net and the ring's net" -body {
    nakprim::mim_array_ports [base_mim]
} -result {XB XM OUT VSS}

# Common-centroid order
test mim-slots-3x5 "the op-amp's 3 x 5 grid: CC2 in the centre, inner dummies in the corners" -body {
    join [lreverse [nakprim::mim_array_slots [base_mim]]] \n
} -result "{} CC2 CC1 CC2 {}\nCC2 CC2 CC2 CC2 CC2\n{} CC2 CC1 CC2 {}"

test mim-slots-2x4 "a 2 x 4 grid of two capacitors alternates" -body {
    join [nakprim::mim_array_slots [mim_with rows 2 columns 4 {capacitors CC1 units} 4 {capacitors CC2 units} 4]] \n
} -result "CC1 CC2 CC1 CC2\nCC2 CC1 CC2 CC1"

foreach {name grid counts} {
    3x5 {rows 3 columns 5} {2 9}
    2x4 {rows 2 columns 4} {4 4}
    1x11 {rows 1 columns 11} {2 9}
    4x6 {rows 4 columns 6} {6 14}
    5x5 {rows 5 columns 5} {8 15}
} {
    test mim-centroid-$name "every capacitor's centroid is the grid's centre, $name" -body {
        set cell [dict merge [base_mim] $grid {unit {w 7.5 l 4.25}}]
        lassign $counts a b
        dict set cell capacitors CC1 units $a
        dict set cell capacitors CC2 units $b
        set found [centroids $cell]
        list [lindex [dict get $found CC1] 2] [lindex [dict get $found CC2] 2] [expr {[centroid_spread $cell] <= 5}]
    } -result [list {*}$counts 1]
}

test mim-one-capacitor "an array of one capacitor has no centroid marker to compare" -body {
    set cell [mim_with rows 3 columns 3 capacitors {C {units 9 nets {top T bottom B}}}]
    lmap shape [nakprim::shapes $cell] {
        expr {[lindex $shape 0] eq "label" && [lindex $shape 2] eq "comment" ? [lindex $shape 1] : [continue]}
    }
} -result {nakprim_ring nakprim_part:C nakprim_part:C nakprim_part:C nakprim_part:C nakprim_part:C nakprim_part:C nakprim_part:C nakprim_part:C nakprim_part:C nakprim_array:3x3}

# Built layouts
set build [file join $scratch build]
file mkdir $build
if {[testConstraint magic]} {
    draw $build [list [file join $root cells opamp_compensation.tcl] [file join $root cells mim_pair.tcl]]
}
set built [file join $build mag opamp_compensation.mag]

test mim-built-sizes "the built files stay under 50 KB" -constraints magic -body {
    lmap path [list $built [file join $build gds opamp_compensation.gds] \
        [file join $build mag mim_pair.mag] [file join $build gds mim_pair.gds]] {
        nakprim::check_size $path
    }
} -result {{} {} {} {}}

test mim-built-intact "the built arrays have every dummy unit and a closed ring" -constraints magic -body {
    lmap name {opamp_compensation mim_pair} {
        set path [file join $build mag $name.mag]
        concat [dict get [nakprim::check_layout $path] findings] \
            [nakprim::array_findings [nakprim::read_mag $path] $name]
    }
} -result {{} {}}

test mim-built-markers "the built array holds 11 part markers, the centroid and the array marker" -constraints magic -body {
    set layout [nakprim::read_mag $built]
    set parts [lmap label [dict get $layout labels] {
        expr {[string match nakprim_part:* [lindex $label 5]] ? [lindex $label 5] : [continue]}
    }]
    list [llength $parts] [llength [nakprim::markers $layout nakprim_centroid]] \
        [llength [nakprim::markers $layout nakprim_array:3x5]]
} -result {11 1 1}

test mim-dummy-missing "a dummy unit left out of the left column is found at its place" -constraints magic -body {
    set path [file join $scratch no_dummy.mag]
    file copy -force $built $path
    drop_rects $path {mimcap mimcc} {0 23 10.2 33.2}
    nakprim::array_findings [nakprim::read_mag $path] no_dummy
} -result {{no_dummy: the MiM array at (10.850, 10.850) um has no dummy unit at (5.100, 28.100) um}}

test mim-dummy-corner "a corner dummy left out is found at its place" -constraints magic -body {
    set path [file join $scratch no_corner.mag]
    file copy -force $built $path
    drop_rects $path {mimcap mimcc} {69 46 79.2 56.2}
    join [nakprim::array_findings [nakprim::read_mag $path] no_corner] \n
} -match glob -result {*has no dummy unit at (74.100, 51.100) um}

test mim-ring-open "the array's ring without its left side is open" -constraints magic -body {
    set path [file join $scratch ring_open.mag]
    file copy -force $built $path
    lassign [lindex [nakprim::markers [nakprim::read_mag $path] nakprim_ring] 0] x1 y1 x2 y2
    set unit [dict get [nakprim::read_mag $path] unit_um]
    drop_rects $path $nakprim::kit::tap_layers [list -100 [expr {$y1 * $unit}] [expr {$x1 * $unit}] [expr {$y2 * $unit}]]
    join [dict get [nakprim::check_layout $path] findings] \n
} -match glob -result {*ring_open: the ring around*is open near*}

test mim-nothing-drawn "a refused MiM dict draws nothing" -constraints magic -body {
    set refused [file join $scratch refused]
    file mkdir $refused
    draw $refused [cell_file mim_refused_draw [mim_with {capacitors CC1 units} 3]]
    glob -nocomplain -directory $refused -type f */*
} -result {}

file delete -force $scratch
cleanupTests
