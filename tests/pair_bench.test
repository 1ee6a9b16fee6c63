# Pair bench against the kit's mismatch coefficient and each sample's threshold shifts
source [file join [file dirname [info script]] common.tcl]
source [file join $root tests bench_copy.tcl]

set netlist [file join $root build netlist centroid_nfet.spice]
set cell [file join $root cells centroid_nfet.tcl]
set model_name sky130_fd_pr__nfet_01v8_lvt
set coefficient_name sw_mm_vth0_$model_name

# Samples
# Seeds 1 to 6 are signoff's first six samples, which hold its largest offset. The sigma
# comes from 200 copies of the pair in one run, because each run spends about 4 s loading
# the kit's library and 200 copies cost about as much again.
set seeds {1 2 3 4 5 6}
set copies 200
set copies_seed 1

# A parameter of the kit's model files, from its line "+ NAME = VALUE ; comment"
proc kit_parameter {text name} {
    if {![regexp -line "^\\+?\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+?)\\s*(?:;.*)?\$" $text - value]} {
        error "the kit sets no $name"
    }
    if {![is_number $value]} {
        error "the kit sets $name to '$value', not a number"
    }
    return $value
}

# Sigma of two devices' difference, from the coefficient and each device's gate area
proc hand_sigma {coefficient area_a area_b} {
    if {$area_a <= 0 || $area_b <= 0} {
        error "gate areas $area_a and $area_b must be positive"
    }
    expr {$coefficient*sqrt(1.0/$area_a + 1.0/$area_b)}
}

proc device_area {cell device} {
    set size [dict get $cell devices $device]
    expr {[dict get $size w]*[dict get $size l]*[dict get $size fingers]*[dict get $size m]}
}

# Sample standard deviation, as signoff takes it
proc sample_sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs at least 2 values, not [llength $values]"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "not a sample: '$value'"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values]/double([llength $values])}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    expr {sqrt($squares/([llength $values] - 1))}
}

# Fingers of each device, by the drain port that they share
proc pair_fingers {text} {
    if {![regexp -line -nocase {^\.subckt\s+centroid_nfet\s+(.*)$} $text - ports]} {
        error "no centroid_nfet subcircuit"
    }
    lassign $ports drain_a - drain_b
    set fingers [dict create a {} b {}]
    foreach line [split $text \n] {
        if {![string match -nocase x* $line]} {
            continue
        }
        if {[catch {llength $line} words] || $words < 6} {
            error "unparsed device line '$line'"
        }
        lassign $line name drain
        if {$drain eq $drain_a} {
            dict lappend fingers a [string tolower $name]
        } elseif {$drain eq $drain_b} {
            dict lappend fingers b [string tolower $name]
        } else {
            error "device $name drains into neither $drain_a nor $drain_b"
        }
    }
    dict for {side names} $fingers {
        if {![llength $names]} {
            error "device [string toupper $side] has no finger"
        }
    }
    return $fingers
}

# Lines that print each finger's threshold shift, current and transconductance
proc probe_lines {fingers} {
    set lines {}
    foreach name [concat {*}[dict values $fingers]] {
        foreach {figure quantity} {shift delvto current id gm gm} {
            lappend lines "let ${figure}_$name = @m.xdut.$name.m$::model_name\[$quantity\]" "print ${figure}_$name"
        }
    }
    join $lines \n
}

# A deck with more lines at the end of its .control block
proc with_lines {deck lines} {
    if {![regexp -indices -line {^\.endc\s*$} $deck at]} {
        error "the deck has no .endc line"
    }
    set start [lindex $at 0]
    string cat [string range $deck 0 $start-1] $lines \n [string range $deck $start end]
}

# Gate shift of parallel fingers at a fixed total current in weak inversion
# Each finger carries I0 exp((V_G - shift)/s), with s = I/g_m taken from the fingers.
proc effective_shift {shifts currents transconductances} {
    if {![llength $shifts] || [llength $currents] != [llength $shifts] || [llength $transconductances] != [llength $shifts]} {
        error "need a current and a transconductance for each of [llength $shifts] shifts"
    }
    foreach value [concat $shifts $currents $transconductances] {
        if {![is_number $value]} {
            error "not a number: '$value'"
        }
    }
    set gm [tcl::mathop::+ {*}$transconductances]
    if {$gm <= 0} {
        error "transconductance $gm is not positive"
    }
    set slope [expr {[tcl::mathop::+ {*}$currents]/$gm}]
    set total 0.0
    foreach shift $shifts {
        set total [expr {$total + exp(-$shift/$slope)}]
    }
    expr {-$slope*log($total/[llength $shifts])}
}

# Hand offset of one sample in mV, device A's gate over device B's
proc hand_offset {results run fingers} {
    set gates {}
    foreach side {a b} {
        set columns {}
        foreach figure {shift current gm} {
            lappend columns [figures_of $results $run [lmap name [dict get $fingers $side] {string cat ${figure}_ $name}]]
        }
        lappend gates [effective_shift {*}$columns]
    }
    expr {([lindex $gates 0] - [lindex $gates 1])*1e3}
}

# Diode-connected copies of the pair at 100 nA a device, one sample each
proc copies_deck {count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "a sigma needs at least 2 copies, not '$count'"
    }
    set deck "Diode-connected copies of the centroid pair\n\nvsupply vdd 0 {vdd}\n"
    for {set copy 1} {$copy <= $count} {incr copy} {
        append deck "ia$copy vdd ga$copy dc 100n\nib$copy vdd gb$copy dc 100n\n"
        append deck "x$copy ga$copy ga$copy gb$copy gb$copy 0 0 centroid_nfet\n"
    }
    append deck "\n.control\nset num_threads=1\nop\n"
    for {set copy 1} {$copy <= $count} {incr copy} {
        append deck "let offset_$copy = (v(ga$copy) - v(gb$copy))*1e3\nprint offset_$copy\n"
    }
    append deck ".endc\n.end\n"
}

# Bench samples and copies, under the kit's mismatch section
proc pair_decks {} {
    set fingers [pair_fingers [read_file $::netlist]]
    set bench [with_lines [read_file [file join $::root benches pair_mc.sp]] [probe_lines $fingers]]
    set decks [dict create]
    foreach seed $::seeds {
        dict set decks sample_$seed [deck_copy $bench tt_mm 27 0.9 [list $::netlist] $seed]
    }
    dict set decks copies [deck_copy [copies_deck $::copies] tt_mm 27 0.9 [list $::netlist] $::copies_seed]
    list $fingers $decks
}

set run_failed [catch {
    lassign [pair_decks] fingers decks
    run_copies [file join $scratch pair] $decks
} results]

proc run_results {} {
    if {$::run_failed} {
        error "the pair runs failed: $::results"
    }
    return $::results
}

# Kit coefficient and hand sigma

test kit-coefficient "the kit's A_VT of $model_name is 5.456 mV um" -body {
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    kit_parameter [read_file $path] $coefficient_name
} -result 5.456e-03

test kit-parameter-missing "a parameter the kit does not set fails" -body {
    kit_parameter "+ sw_mm_other = 1e-3 ; comment\n" $coefficient_name
} -returnCodes error -result "the kit sets no $coefficient_name"

test kit-parameter-garbled "a parameter that is not a number fails" -body {
    kit_parameter "+ $coefficient_name = {5.456e-3*x} ; comment\n" $coefficient_name
} -returnCodes error -result "the kit sets $coefficient_name to '{5.456e-3*x}', not a number"

test hand-sigma-equal "equal areas give sqrt(2) A_VT / sqrt(area)" -body {
    agrees [hand_sigma 5.456 10 10] [expr {sqrt(2)*5.456/sqrt(10)}] 1e-12 0
} -result 1

test hand-sigma-orders "unequal areas give the same sigma in both orders" -body {
    list [agrees [hand_sigma 1 4 16] [expr {sqrt(0.3125)}] 1e-12 0] [agrees [hand_sigma 1 16 4] [expr {sqrt(0.3125)}] 1e-12 0]
} -result {1 1}

test hand-sigma-no-area "a zero gate area fails" -body {
    hand_sigma 1 40 0
} -returnCodes error -result "gate areas 40 and 0 must be positive"

# Sample sigma

test sample-sigma-known "the sample sigma of 1, 2, 3 and 4 divides by 3" -body {
    agrees [sample_sigma {1 2 3 4}] [expr {sqrt(5/3.0)}] 1e-12 0
} -result 1

test sample-sigma-one "one value gives no sigma" -body {
    sample_sigma {1.2}
} -returnCodes error -result "a sigma needs at least 2 values, not 1"

test sample-sigma-garbled "a value that is not a number fails" -body {
    sample_sigma {1.2 nan}
} -returnCodes error -result "not a sample: 'nan'"

# Fingers, probes and shifts

test pair-fingers-netlist "the sample's netlist gives four fingers to each device" -body {
    dict map {side names} [pair_fingers [read_file $netlist]] {llength $names}
} -result {a 4 b 4}

test pair-fingers-other-drain "a device on neither drain port fails" -body {
    pair_fingers ".subckt centroid_nfet DA GA DB GB S VSS\nXA DA GA S VSS m w=1 l=1\nXB DB GB S VSS m w=1 l=1\nXC S GB S VSS m w=1 l=1\n.ends\n"
} -returnCodes error -result "device XC drains into neither DA nor DB"

test pair-fingers-one-side "a netlist without device B fails" -body {
    pair_fingers ".subckt centroid_nfet DA GA DB GB S VSS\nXA DA GA S VSS m w=1 l=1\n.ends\n"
} -returnCodes error -result "device B has no finger"

test pair-fingers-garbled "a device line with too few nodes fails" -body {
    pair_fingers ".subckt centroid_nfet DA GA DB GB S VSS\nXA DA GA\n.ends\n"
} -returnCodes error -result "unparsed device line 'XA DA GA'"

test pair-fingers-no-subcircuit "a netlist without the subcircuit fails" -body {
    pair_fingers "* empty\n"
} -returnCodes error -result "no centroid_nfet subcircuit"

test with-lines-place "lines go just before .endc" -body {
    with_lines "Title\n.control\nop\n.endc\n.end\n" "print x"
} -result "Title\n.control\nop\nprint x\n.endc\n.end\n"

test with-lines-no-endc "a deck without .endc fails" -body {
    with_lines "Title\n.control\nop\n.end\n" "print x"
} -returnCodes error -result "the deck has no .endc line"

test effective-shift-equal "equal shifts give that shift" -body {
    agrees [effective_shift {2e-3 2e-3} {1e-8 1e-8} {3e-7 3e-7}] 2e-3 1e-9 0
} -result 1

# Parallel fingers in weak inversion favour the lowest threshold, so the effect lies below the mean.
test effective-shift-orders "unequal shifts in both orders give the same shift, below their mean" -body {
    set forward [effective_shift {-2e-3 4e-3} {1e-8 1e-8} {3e-7 3e-7}]
    set reverse [effective_shift {4e-3 -2e-3} {1e-8 1e-8} {3e-7 3e-7}]
    list [agrees $forward $reverse 1e-12 0] [expr {$forward > -2e-3 && $forward < 1e-3}]
} -result {1 1}

test effective-shift-garbled "a shift that is not a number fails" -body {
    effective_shift {1e-3 x} {1e-8 1e-8} {3e-7 3e-7}
} -returnCodes error -result "not a number: 'x'"

test effective-shift-short "a missing current fails" -body {
    effective_shift {1e-3 2e-3} {1e-8} {3e-7 3e-7}
} -returnCodes error -result "need a current and a transconductance for each of 2 shifts"

test hand-offset-sense "a higher threshold on device A gives a positive offset, on B a negative one" -body {
    set sides {a {xa} b {xb}}
    set higher_a [dict create sample {shift_xa 2e-3 current_xa 1e-7 gm_xa 3e-6 shift_xb 0 current_xb 1e-7 gm_xb 3e-6}]
    set higher_b [dict create sample {shift_xa 0 current_xa 1e-7 gm_xa 3e-6 shift_xb 2e-3 current_xb 1e-7 gm_xb 3e-6}]
    list [agrees [hand_offset $higher_a sample $sides] 2 1e-9 0] [agrees [hand_offset $higher_b sample $sides] -2 1e-9 0]
} -result {1 1}

test hand-offset-missing "a sample without a finger's shift fails" -body {
    hand_offset [dict create sample {current_xa 1e-7 gm_xa 3e-6}] sample {a {xa} b {xb}}
} -returnCodes error -result "the sample run printed no figure shift_xa"

test copies-deck-count "a deck of 2 copies has 2 pairs and prints 2 offsets" -body {
    set deck [copies_deck 2]
    list [regexp -all -line {centroid_nfet$} $deck] [regexp -all -line {^print offset_\d+$} $deck]
} -result {2 2}

test copies-deck-one "one copy gives no sigma" -body {
    copies_deck 1
} -returnCodes error -result "a sigma needs at least 2 copies, not '1'"

# Bench samples against their threshold shifts
# Each sample's hand offset comes from its own fingers' shifts. The bench reads 1 to 1.5 %
# less, since the device with the higher gate also has the higher drain in a diode
# connection. 5 % and 0.02 mV catch a factor of 2 and a swapped sign on every sample whose
# hand offset is over 0.02 mV.
foreach seed $seeds {
    test pair-sample-$seed "the bench's offset of sample $seed is its hand offset within 5 % and 0.02 mV" -body {
        set results [run_results]
        lassign [figures_of $results sample_$seed offset_mv] bench
        set hand [hand_offset $results sample_$seed $fingers]
        expr {[agrees $bench $hand 0.05 0.02] ? "agree" : "bench $bench mV, hand $hand mV"}
    } -result agree
}

test pair-samples-large "at least one sample's hand offset is over 1 mV, so that a factor of 2 shows" -body {
    set results [run_results]
    set largest 0
    foreach seed $seeds {
        set largest [expr {max($largest, abs([hand_offset $results sample_$seed $fingers]))}]
    }
    expr {$largest > 1}
} -result 1

# Sigma against the kit's coefficient
# 200 copies estimate sigma within about 5 % (one standard error), and this kit's lvt model
# varies only the threshold, so the hand figure has no beta term. 20 % is 4 standard errors
# and still catches a factor of 2 or of sqrt(2) in either direction.
test pair-sigma-hand "the sigma of $copies copies is the hand figure within 20 %" -body {
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    set coefficient [kit_parameter [read_file $path] $coefficient_name]
    set sample [nakprim::read_cell $cell]
    set hand [expr {[hand_sigma $coefficient [device_area $sample MA] [device_area $sample MB]]*1e3}]
    set names {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend names offset_$copy
    }
    set sigma [sample_sigma [figures_of [run_results] copies $names]]
    expr {[agrees $sigma $hand 0.20 0] ? "agree" : "copies $sigma mV, hand $hand mV"}
} -result agree

file delete -force $scratch
cleanupTests
