# Sizing equations against simulation of the kit's models
source [file join [file dirname [info script]] common.tcl]
source [file join $root blocks opamp sizing.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# A common-gate device at 100 nA fed through 1 pF into its source, with 0.2 pF there
# Below the zero of eq. 9 the drain current is the current through 1 pF. The zero is
# where it has fallen to 1/sqrt(2) of that.
set zero_deck [string cat [nakprim::sizing::header "common-gate zero" tt 27] {
vdrain d 0 dc 0.9
vgate g 0 dc 0.6
isink s 0 dc 100n
xm d g s 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1
vdrive in 0 dc 0 ac 1
ccouple in s 1p
cnode s 0 0.2p
.control
set num_threads=1
op
let source_g = @m.xm.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xm.msky130_fd_pr__nfet_01v8_lvt[gmbs] + @m.xm.msky130_fd_pr__nfet_01v8_lvt[gds]
print source_g
ac dec 20 1k 100meg
let share = mag(i(vdrain))/(2*pi*frequency*1p)
meas ac zero_hz when share=0.7071
.endc
.end
}]

# A device at 10 nA and 0.45 V, in weak inversion, for eq. 2
set gm_deck [string cat [nakprim::sizing::header "weak-inversion g_m" tt 27] {
vdrain d 0 dc 0.45
vgate g 0 dc 0
xd d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.control
set num_threads=1
dc vgate 0 0.9 0.5m
let current = -i(vdrain)
meas dc gate_v when current=10n
alter vgate dc = gate_v
op
let device_gm = @m.xd.msky130_fd_pr__nfet_01v8_lvt[gm]
print device_gm
.endc
.end
}]

set results [nakprim::sizing::run_decks [file join $scratch decks] [dict create \
    reference [nakprim::sizing::reference_deck n] \
    gm $gm_deck \
    zero $zero_deck \
    pair [nakprim::sizing::part_deck input_pair composite]] 2]

test sizing-eq2-simulated "eq. 2 with the swept n gives the simulated g_m at 10 nA within 10 %" -body {
    set slope [expr {1.0/([nakprim::sizing::thermal_voltage 27]*[dict get $results reference weak_slope])}]
    close_to [nakprim::sizing::transconductance 10e-9 $slope 27] [dict get $results gm device_gm] 0.10
} -result 1

test sizing-eq4-simulated "eq. 4 gives the simulated output resistance of the input pair composite within 5 %" -body {
    set part [dict get $results pair]
    set hand [nakprim::sizing::composite_resistance [expr {1.0/[dict get $part lower_gds]}] [expr {1.0/[dict get $part upper_gds]}] \
        [dict get $part upper_gm] [dict get $part upper_gmbs]]
    close_to $hand [expr {1.0/[dict get $part whole_gout]}] 0.05
} -result 1

test sizing-eq6-simulated "eq. 6 gives the simulated g_m/g_out of the input pair composite within 5 %" -body {
    set part [dict get $results pair]
    set hand [nakprim::sizing::composite_gain [dict get $part lower_gm] [expr {1.0/[dict get $part lower_gds]}] \
        [dict get $part upper_gm] [dict get $part upper_gmbs] [expr {1.0/[dict get $part upper_gds]}]]
    close_to $hand [expr {[dict get $part whole_gm_value]/[dict get $part whole_gout]}] 0.05
} -result 1

test sizing-eq9-simulated "eq. 9 with the simulated source conductance gives the simulated zero within 5 %" -body {
    set hand [expr {[dict get $results zero source_g]/(2*acos(-1)*1.2e-12)}]
    close_to $hand [dict get $results zero zero_hz] 0.05
} -result 1

# The kit's device has less source conductance than I/(kT/q), about 20 % less at 100 nA,
# so the plan's form of eq. 9 is checked more loosely.
test sizing-eq9-thermal "eq. 9 with g_mc = I/(kT/q) gives the simulated zero within 30 %" -body {
    close_to [nakprim::sizing::zero_frequency 100e-9 27 1e-12 0.2e-12] [dict get $results zero zero_hz] 0.30
} -result 1

test sizing-part-current "the composite alone carries its design current" -body {
    close_to [dict get $results pair drain_na] 100 0.01
} -result 1

test sizing-deck-error "a deck that ngspice refuses stops the run" -body {
    nakprim::sizing::run_decks [file join $scratch broken] [dict create broken "broken\nxd d g 0 0 nokit_device w=1 l=1\n.end\n"] 1
} -returnCodes error -match glob -result "sizing: deck broken *"

cleanupTests
