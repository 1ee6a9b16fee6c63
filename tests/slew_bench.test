# The slew bench on behavioural op-amps whose edges are known by hand
source [file join [file dirname [info script]] common.tcl]
source [file join $root doc studies crossings.tcl]

# Op-amp model with a slew limit
# A transconductance of gm into 1 pF, its current clipped at rise and at -fall, so an
# edge slews at rise/1 pF or fall/1 pF and settles with tau = 2 pF/gm in the gain of -1.
# The output stage is ideal, so the 10 pF load does not matter.
proc slew_model {rise fall {gm 1e-3} {output "eoutput OUT VSS n1 VSS 1"}} {
    string map [list @rise $rise @fall $fall @gm $gm @output $output] {
.subckt nakprim_opamp VDD VSS INP INN OUT IBIAS
rbias IBIAS VSS 9meg
bslew VSS n1 i = min(max(@gm*(v(INP) - v(INN)), -@fall), @rise)
cslew n1 VSS 1p
rleak n1 VSS 1e12
@output
.ends
}
}

# The slew deck with the model in place of the kit, at 0.9 V
proc run_slew {name model} {
    nakprim::sizing::run_decks [file join $::scratch $name] [dict create slew [model_deck slew $model]] 1
    nakprim::crossings::read_run [file join $::scratch $name slew run.log] \
        {slew_rise_v_per_ms slew_fall_v_per_ms settle_rise_us settle_fall_us}
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 50 nA and 30 nA into 1 pF are 50 and 30 V/ms.
test slew-unequal "a rise of 50 V/ms and a fall of 30 V/ms are told apart" -body {
    set figures [run_slew unequal [slew_model 50n 30n]]
    list [close_to [dict get $figures slew_rise_v_per_ms] 50 0.5] [close_to [dict get $figures slew_fall_v_per_ms] 30 0.3]
} -result {1 1}

test slew-unequal-swapped "a rise of 30 V/ms and a fall of 50 V/ms are told apart" -body {
    set figures [run_slew swapped [slew_model 30n 50n]]
    list [close_to [dict get $figures slew_rise_v_per_ms] 30 0.3] [close_to [dict get $figures slew_fall_v_per_ms] 50 0.5]
} -result {1 1}

# With gm = 1 uS each edge slews at 50 V/ms until its error is 2 x 50 nA/gm = 0.1 V, after
# 2 us, and then settles with tau = 2 pF/1 uS = 2 us, to 2 mV after 2 ln(50) = 7.82 us
# more. The 10 % point is at 0.4 us and the 90 % point at 2 + 2 ln(5) = 5.22 us, so the
# 10 to 90 % figure is 0.16 V/4.82 us = 33.2 V/ms.
test slew-settling-hand "settling to 1 % takes 9.82 us, and the mixed edge gives 33.2 V/ms" -body {
    set figures [run_slew settling [slew_model 50n 50n 1e-6]]
    list [close_to [dict get $figures settle_fall_us] 9.82 0.1] [close_to [dict get $figures settle_rise_us] 9.82 0.1] \
        [close_to [dict get $figures slew_fall_v_per_ms] 33.2 0.3] [close_to [dict get $figures slew_rise_v_per_ms] 33.2 0.3]
} -result {1 1 1 1}

test slew-fall-short "an output held above 0.40 V never reaches 90 % of the fall, and the run fails" -body {
    run_slew fall_short [slew_model 50n 50n 1e-3 "boutput OUT VSS v = max(v(n1), 0.40)"]
} -returnCodes error -match glob -result "*fall_90_s*out of interval*"

# 1 nA into 1 pF rises 0.05 V in the 50 us window, short of 90 % of 0.2 V.
test slew-rise-short "a rise too slow to reach 90 % in its window fails the run" -body {
    run_slew rise_short [slew_model 1n 50n]
} -returnCodes error -match glob -result "*rise_90_s*out of interval*"

test slew-output-missing "an output that the op-amp never drives fails the run" -body {
    run_slew output_missing [slew_model 50n 50n 1e-3 "rfloat n1 VSS 1meg"]
} -returnCodes error -match glob -result "*deck slew*"

# Hand figures of the op-amp's edges at tt, 27 C, 0.9 V
# The currents are the sizing report's simulated ones, C_C is 11 MiM units of 214 fF and
# n is the nfet's slope factor there. The simulated edges are those of the extracted
# op-amp in `signoff run signoff/opamp.toml --only spec` at 2fd7ed9.
set hand [dict create tail 204e-9 output 561e-9 compensation [expr {11*214e-15}] load 10e-12 slope 1.331 kelvin 300.15]
set simulated {rise 43.693 fall 42.837}

proc hand_rise {hand} {
    dict with hand {}
    expr {$output/($load + $compensation)*1e-3}
}

proc hand_fall_full_tail {hand} {
    dict with hand {}
    expr {$tail/$compensation*1e-3}
}

# The pair's current into C_C falls with tanh of half the output error over n kT/q, so the
# time from an error of 0.18 V to 0.02 V is tau ln(sinh(0.18/k)/sinh(0.02/k)), k = 4 n kT/q.
proc hand_fall_pair {hand} {
    dict with hand {}
    set k [expr {4*$slope*1.380649e-23*$kelvin/1.602176634e-19}]
    set tau [expr {$compensation*$k/$tail}]
    expr {0.16/($tau*log(sinh(0.18/$k)/sinh(0.02/$k)))*1e-3}
}

proc within {value reference share} {
    expr {abs($value - $reference) <= $share*$reference}
}

test slew_hand-rise "the output stage's current into the load and C_C gives the rising edge within 20 %" -body {
    within [hand_rise $hand] [dict get $simulated rise] 0.2
} -result 1

test slew_hand-fall-tail "the tail current into C_C gives the falling edge within 20 %" -body {
    within [hand_fall_full_tail $hand] [dict get $simulated fall] 0.2
} -result 1

test slew_hand-fall-pair "the pair's shrinking current into C_C gives the falling edge within 20 %" -body {
    within [hand_fall_pair $hand] [dict get $simulated fall] 0.2
} -result 1

# 561 nA into 12.354 pF is 45.41 V/ms, 204 nA into 2.354 pF is 86.66 V/ms, and with
# k = 0.13770 V and tau = 1.5890 us the pair's form gives 40.87 V/ms.
test slew_hand-figures "the hand figures are those worked out beside them" -body {
    list [format %.2f [hand_rise $hand]] [format %.2f [hand_fall_full_tail $hand]] [format %.2f [hand_fall_pair $hand]]
} -result {45.41 86.66 40.87}

# Run logs as ngspice prints them, read back as the studies read them
proc slew_log {rise} {
    set text "Circuit: slew bench\n"
    append text "slew_fall_v_per_ms = 4.072631e+01\n"
    if {$rise ne ""} {
        append text "slew_rise_v_per_ms = $rise\n"
    }
    append text "settle_fall_us = 8.260400e+00\nsettle_rise_us = 9.410400e+00\n"
}

test slew-log-garbled "a garbled figure in the run log is refused" -body {
    set path [write_file [file join $::scratch slew_garbled.log] [slew_log 4.3289e+0l]]
    nakprim::crossings::read_run $path {slew_rise_v_per_ms slew_fall_v_per_ms}
} -returnCodes error -match glob -result "*garbled figure*"

test slew-log-missing "a run log without the rising figure is refused" -body {
    set path [write_file [file join $::scratch slew_missing.log] [slew_log ""]]
    nakprim::crossings::read_run $path {slew_rise_v_per_ms slew_fall_v_per_ms}
} -returnCodes error -match glob -result "*no slew_rise_v_per_ms*"

cleanupTests
