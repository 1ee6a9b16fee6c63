# The op-amp benches on a behavioural op-amp whose figures are known by hand
source [file join [file dirname [info script]] common.tcl]
source [file join $root blocks opamp sizing.tcl]

# Two-pole op-amp model
# A0 = 1e-4 S * 1e8 Ohm = 1e4 (80 dB), poles at 10 Hz and 1 MHz. The supply and INP each
# reach N1 through 1e-9 S, a gain of 0.1, which sets PSRR and CMRR to (1 + A0)/0.1.
# The bias port and the supply draw 0.1 uA and 0.1 uA. A third pole is left at about
# 1e13 Hz unless its capacitor is given.
proc model {gain offset {second_c 15.915n} {third_c 1.6e-15}} {
    set first_r [expr {$gain/1e-4}]
    set first_c [expr {1.0/(2*acos(-1)*10*$first_r)}]
    return [string map [list @r $first_r @c $first_c @offset $offset @second $second_c @third $third_c] {
.subckt nakprim_opamp VDD VSS INP INN OUT IBIAS
rbias IBIAS VSS 8meg
rsupply VDD VSS 9meg
voffset INP inner dc @offset
ginput VSS n1 inner INN 1e-4
gsupply VSS n1 VDD VSS 1e-9
gcommon VSS n1 INP VSS 1e-9
rfirst n1 VSS @r
cfirst n1 VSS @c
ebuffer n2 VSS n1 VSS 1
rsecond n2 n3 10
csecond n3 VSS @second
ethird n4 VSS n3 VSS 1
rthird n4 n5 10
cthird n5 VSS @third
eoutput OUT VSS n5 VSS 1
.ends
}]
}

# A bench deck with the model in place of the kit, at 0.9 V
proc run_bench {name bench gain offset {second_c 15.915n} {third_c 1.6e-15}} {
    set deck [model_deck $bench [model $gain $offset $second_c $third_c]]
    dict get [nakprim::sizing::run_decks [file join $::scratch $name] [dict create $bench $deck] 1] $bench
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set figures [run_bench normal ac 1e4 0]

# At 1 Hz the 10 Hz pole takes 10 log10(1.01) = 0.043 dB.
test bench-dc-gain "the DC gain at 1 Hz is 80 - 0.043 dB" -body {
    close_to [dict get $figures dc_gain_db] 79.957 0.01
} -result 1

# |T| = 1 where 1e4 = sqrt(1 + (f/10)^2) sqrt(1 + (f/1e6)^2), at 99.50 kHz.
test bench-ugbw "the loop gain crosses 0 dB at 99.50 kHz" -body {
    close_to [dict get $figures ugbw_khz] 99.50 0.2
} -result 1

# 180 - atan(9950) - atan(0.0995) in degrees is 84.32.
test bench-phase-margin "the phase margin is 84.32 degrees" -body {
    close_to [dict get $figures phase_margin_deg] 84.32 0.1
} -result 1

test bench-supply-current "the supply current holds the 100 nA bias, 0.1 + 0.1 uA" -body {
    close_to [dict get $figures supply_current_ua] 0.2 0.002
} -result 1

# 20 log10((1 + 1e4)/0.1) = 100.0 dB for both rejections.
test bench-rejection "CMRR and PSRR at 10 Hz are 100 dB" -body {
    list [close_to [dict get $figures cmrr_db] 100.0 0.1] [close_to [dict get $figures psrr_db] 100.0 0.1]
} -result {1 1}

# sqrt(4 k T / 1e8) / 1e-4 at 27 C is 0.1287 nV/rtHz, from the first resistor alone.
test bench-noise "the input-referred noise is that of the first resistor" -body {
    close_to [dict get $figures noise_1k_nv] 0.1287 0.005
} -result 1

test bench-no-phase-crossing "a loop whose phase stays above -180 degrees prints no gain margin and says so" -body {
    list [dict exists $figures gain_margin_db] [string match "*gain_margin: none*" [read_file [file join $::scratch normal ac run.log]]]
} -result {0 1}

# Poles at 10 Hz and twice at 1.5 MHz: the phase reaches -180 degrees at 1.5 MHz, where
# |T| = 1e4 (10/1.5e6)/2 = 1/30, a gain margin of 20 log10(30) = 29.54 dB.
test bench-gain-margin "with two poles at 1.5 MHz the gain margin is 29.54 dB" -body {
    set third [run_bench third ac 1e4 0 10.610n 10.610n]
    close_to [dict get $third gain_margin_db] 29.54 0.1
} -result 1

# The same loop with the poles at 3 MHz has 6.02 dB more margin, which a swapped sense would turn into less.
test bench-gain-margin-wider "poles at 3 MHz give 35.56 dB of gain margin" -body {
    set third [run_bench wider ac 1e4 0 5.305n 5.305n]
    close_to [dict get $third gain_margin_db] 35.56 0.1
} -result 1

test bench-no-crossing "a loop gain under 0 dB prints 0 kHz and -180 degrees" -body {
    set broken [run_bench broken ac 0.5 0]
    list [expr {[dict get $broken ugbw_khz] == 0}] [expr {[dict get $broken phase_margin_deg] == -180}]
} -result {1 1}

# A0 of 1e8 with the second pole at 10 GHz keeps 20 dB at 100 MHz.
test bench-crossing-above "a loop gain still over 0 dB at 100 MHz prints 0 kHz and -180 degrees" -body {
    set wide [run_bench wide ac 1e8 0 1.5915p]
    list [expr {[dict get $wide ugbw_khz] == 0}] [expr {[dict get $wide phase_margin_deg] == -180}]
} -result {1 1}

# The follower settles at OUT = (1e4 (0.55 V - offset) + 0.1 * 0.9 V + 0.1 * 0.55 V)/(1 + 1e4),
# where the offset source lowers the inner input. With 1 mV, OUT - INP is -1.0404 mV.
test bench-offset "the offset bench reads -1.0404 mV for 1 mV at INP" -body {
    close_to [dict get [run_bench offset offset 1e4 1m] offset_mv] -1.0404 0.0005
} -result 1

# With -1 mV, OUT - INP is (1e4 * 0.551 + 0.145)/10001 - 0.55 = +0.9596 mV.
test bench-offset-sign "the offset bench reads +0.9596 mV for -1 mV at INP" -body {
    close_to [dict get [run_bench negative offset 1e4 -1m] offset_mv] 0.9596 0.0005
} -result 1

cleanupTests
