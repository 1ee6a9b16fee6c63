# Mirror bench against the output conductance and diode voltage of a second simulation
source [file join [file dirname [info script]] common.tcl]
source [file join $root tests bench_copy.tcl]

set cases [file join $root tests cases]
set netlist [file join $root build netlist mirror_nfet.spice]

# Corners of the primitive rows
set corners {
    tt      {section tt celsius 27 supply 0.9}
    ss_cold {section ss celsius -40 supply 0.81}
    ff_hot  {section ff celsius 85 supply 0.99}
}

# Signed ratio error in percent
proc signed_error {out_current in_current} {
    foreach number [list $out_current $in_current] {
        if {![is_number $number]} {
            error "not a current: '$number'"
        }
    }
    if {$in_current <= 0} {
        error "input current $in_current is not positive"
    }
    expr {(double($out_current)/$in_current - 1)*100}
}

# Bench and hand decks at every corner
proc mirror_decks {} {
    set bench [read_file [file join $::root benches mirror.sp]]
    set hand [read_file [file join $::cases mirror_hand.sp]]
    set decks [dict create]
    dict for {corner point} $::corners {
        dict with point {
            dict set decks bench_$corner [deck_copy $bench $section $celsius $supply [list $::netlist]]
            dict set decks hand_$corner [deck_copy $hand $section $celsius $supply [list $::netlist]]
        }
    }
    return $decks
}

set run_failed [catch {run_copies [file join $scratch mirror] [mirror_decks]} results]

proc run_figures {run names} {
    if {$::run_failed} {
        error "the mirror runs failed: $::results"
    }
    figures_of $::results $run $names
}

# Shared helpers

test bench-copy-head "a deck copy holds the model section, netlist, corner and seed after its title" -body {
    set copy [deck_copy "Title\nv1 a 0 1\n.control\nop\n.endc\n.end\n" ss -40 0.81 [list $netlist] 7]
    lrange [split $copy \n] 0 6
} -match glob -result [list Title ".lib */sky130A/libs.tech/combined/sky130.lib.spice ss" ".include $netlist" \
    ".temp -40" ".param vdd=0.81" ".option seed=7" "v1 a 0 1"]

test bench-copy-no-netlist "a missing netlist fails the deck copy" -body {
    deck_copy "Title\n.control\nop\n.endc\n.end\n" tt 27 0.9 [list [file join $scratch none.spice]]
} -returnCodes error -match glob -result "no netlist *"

test bench-copy-no-control "a deck without a .control block fails the deck copy" -body {
    deck_copy "Title\nv1 a 0 1\n.end\n" tt 27 0.9 {}
} -returnCodes error -result "the deck has no .control line"

test bench-copy-no-title "a deck that starts with a directive fails the deck copy" -body {
    deck_copy ".lib x tt\n.control\nop\n.endc\n.end\n" tt 27 0.9 {}
} -returnCodes error -result "the deck has no title line"

test bench-copy-no-pdk "a missing PDK_ROOT fails the deck copy" -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    deck_copy "Title\n.control\nop\n.endc\n.end\n" tt 27 0.9 {}
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "PDK_ROOT is not set*"

# Tcl remembers where it found a program, so the test forgets it on both sides.
test bench-copy-no-ngspice "a missing ngspice fails the run" -setup {
    set saved $env(PATH)
    set env(PATH) $scratch
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    run_copies [file join $scratch none] [dict create none "Title\n.end\n"]
} -cleanup {
    set env(PATH) $saved
    unset -nocomplain ::auto_execs(ngspice)
} -returnCodes error -result "ngspice is not on PATH"

test bench-copy-run "a clean deck runs and gives its figures" -body {
    run_copies [file join $scratch clean] [dict create clean "Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half_v = v(b)\nprint half_v\n.endc\n.end\n"]
} -result {clean {half_v 5.000000e-01}}

test bench-copy-eta0 "the kit's Eta0 warning alone passes, and another warning beside it fails" -body {
    set deck "Divider\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho Warning: Eta0 = -0.0003 is negative.\nECHO_PLACE\nprint v(a)\n.endc\n.end\n"
    set passed [catch {run_copies [file join $scratch eta0] [dict create eta0 [string map {ECHO_PLACE {}} $deck]]}]
    set failed [catch {run_copies [file join $scratch eta0_other] [dict create other [string map {ECHO_PLACE {echo Warning: other}} $deck]]}]
    list $passed $failed
} -result {0 1}

test bench-copy-warning "a deck that prints a vector that does not exist fails" -body {
    run_copies [file join $scratch warning] [dict create warning "Divider\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"]
} -returnCodes error -match glob -result "deck warning: *vector nowhere is not available*"

test bench-copy-error-name "a figure whose name holds the word error does not fail the run" -body {
    run_copies [file join $scratch named] [dict create named "Divider\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet ratio_error_pct = v(a)\nprint ratio_error_pct\n.endc\n.end\n"]
} -result {named {ratio_error_pct 1.000000e+00}}

test bench-copy-error "a deck that ngspice refuses fails" -body {
    run_copies [file join $scratch refused] [dict create refused "Refused\nxd d g 0 0 nokit_device w=1 l=1\n.control\nop\n.endc\n.end\n"]
} -returnCodes error -match glob -result "sizing: deck refused *"

test bench-copy-missing-figure "a figure that a run did not print fails" -body {
    figures_of [dict create one {a 1}] one {a b}
} -returnCodes error -result "the one run printed no figure b"

test bench-copy-missing-run "a run that did not happen fails" -body {
    figures_of [dict create one {a 1}] two {a}
} -returnCodes error -result "there is no run two"

test is-number-forms "decimal and exponent forms are numbers, nan, inf and units are not" -body {
    lmap value {1 -0.5 .5 5.456e-03 +1E3 nan inf -Inf 1.0% 1e 0x10 {}} {is_number $value}
} -result {1 1 1 1 1 0 0 0 0 0 0 0}

test agrees-limit "agreement holds at the tolerance and fails just past it" -body {
    list [agrees 1.049 1 0.05 0] [agrees 1.051 1 0.05 0] [agrees 0.951 1 0.05 0] [agrees 0.949 1 0.05 0]
} -result {1 0 1 0}

test agrees-floor "the floor holds near a zero hand figure and fails just past it" -body {
    list [agrees 0.0099 0 0.05 0.01] [agrees 0.0101 0 0.05 0.01]
} -result {1 0}

test agrees-sign "a swapped sign does not agree" -body {
    agrees -1 1 0.05 0.01
} -result 0

test agrees-garbled "a value that is not a number fails" -body {
    agrees 1.0% 1 0.05 0
} -returnCodes error -result "not a number: '1.0%'"

test agrees-nan "a figure printed as nan fails" -body {
    agrees nan 1 0.05 0
} -returnCodes error -result "not a number: 'nan'"

# Signed error

test signed-error-both-senses "the signed error is negative below the input current and positive above" -body {
    list [agrees [signed_error 98 100] -2 1e-9 0] [agrees [signed_error 102 100] 2 1e-9 0]
} -result {1 1}

test signed-error-garbled "a current that is not a number fails" -body {
    signed_error 99.1nA 100
} -returnCodes error -result "not a current: '99.1nA'"

test signed-error-no-input "a zero input current fails" -body {
    signed_error 99 0
} -returnCodes error -result "input current 0 is not positive"

# Bench against the second simulation
# The hand figure is g_out at the middle of the step from 0.3 V to the diode voltage, times
# the step. g_out changes by about 8 % across the step at tt and 16 % at ss_cold, and the
# middle value is exact for a straight slope, so the two agree within a few tenths of a
# percent. 5 % still
# catches a factor of 2, a swapped sign and a fraction printed as a percentage. The floor of
# 0.01 % (10 pA) covers a corner where the diode sits at 0.3 V.
dict for {corner point} $corners {
    test mirror-error-$corner "the bench's ratio error at $corner is the hand figure's magnitude within 5 %" -body {
        lassign [run_figures bench_$corner ratio_error_pct] bench
        lassign [run_figures hand_$corner hand_error_pct] hand
        expr {[agrees $bench [expr {abs($hand)}] 0.05 0.01] ? "agree" : "bench $bench %, hand $hand %"}
    } -result agree

    test mirror-sense-$corner "the bench's output current at $corner is off 100 nA in the hand figure's sense" -body {
        lassign [run_figures bench_$corner out_current_na] out_current
        lassign [run_figures hand_$corner hand_error_pct] hand
        set bench [signed_error $out_current 100]
        expr {[agrees $bench $hand 0.05 0.01] ? "agree" : "bench $bench %, hand $hand %"}
    } -result agree

    test mirror-diode-$corner "the bench's diode voltage at $corner is the swept one within 1 mV" -body {
        lassign [run_figures bench_$corner in_voltage_v] bench
        lassign [run_figures hand_$corner hand_in_voltage_v] hand
        expr {[agrees $bench $hand 0 1e-3] ? "agree" : "bench $bench V, hand $hand V"}
    } -result agree
}

file delete -force $scratch
cleanupTests
