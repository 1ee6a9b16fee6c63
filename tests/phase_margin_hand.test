# The phase margin by hand, on netlists, figures and fixtures written here
source [file join [file dirname [info script]] common.tcl]
source [file join $root doc studies phase_margin_hand.tcl]

# An extracted netlist in Magic's naming, one finger of each role and a dummy
# The cascode's second finger lists its drain and source the other way round.
set sample {* extracted
.subckt nakprim_opamp VDD VSS INP INN OUT IBIAS
X0 OUT__label1 n1__a_1 x9 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.5
X1 x9 n1__a_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=1
X2 n1__a_3 vbpc__b_1 xb__c_1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.68 pd=12.28 as=1.68 ps=12.28 w=12 l=0.5
X3 xb__c_2 vbpc__b_2 n1__a_4 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.68 pd=12.28 as=1.68 ps=12.28 w=12 l=0.5
X4 n1__a_5 md__d_1 xm VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=8 as=1 ps=8 w=7.5 l=1.5
X5 xm md__d_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=8 as=1 ps=8 w=7.5 l=6
X6 md__d_3 md__d_4 x7 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=8 as=1 ps=8 w=7.5 l=1.5
X7 x7 md__d_5 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=8 as=1 ps=8 w=7.5 l=6
X8 xb__c_3 INP__label2 x2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X9 x2 INP__label2 tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=1
X10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=8 as=0 ps=0 w=7.5 l=6
X11 xb__c_4 OUT__label3 sky130_fd_pr__cap_mim_m3_1 l=10.35 w=10.35
X12 xm OUT__label3 sky130_fd_pr__cap_mim_m3_1 l=10.35 w=10.35
X13 xm OUT__label4 sky130_fd_pr__cap_mim_m3_1 l=10.35 w=10.35
Cw0 n1__a_1 VSS 1e-15
Cw1 n1__a_2 OUT__label1 2e-15
Cw2 n1__a_3 xb__c_1 3e-15
Cw3 xm OUT__label4 4e-15
Cw4 xm VSS 5e-15
Cw5 n1__a_4 n1__a_5 7e-15
.ends nakprim_opamp
}

proc sample_parts {name {text ""}} {
    if {$text eq ""} {
        set text $::sample
    }
    nakprim::hand::read_netlist [write_file [file join $::scratch $name.spice] $text]
}

# Netlist reading
test hand-roles "every role is found, with the fingers either way round and the dummy left out" -body {
    set roles [nakprim::hand::fingers [dict get [sample_parts roles] devices]]
    list [dict get $roles cascode] [dict get $roles driver_upper] [dict get $roles diode_lower] [lsearch [concat {*}[dict values $roles]] X10]
} -result {{X2 X3} X0 X7 -1}

test hand-wiring "wiring joins the pieces of a net and leaves out capacitance within it" -body {
    set wiring [dict get [sample_parts wiring] wiring]
    list [format %.3g [nakprim::hand::wire $wiring N1]] [format %.3g [nakprim::hand::wire $wiring N1 OUT]] [format %.3g [nakprim::hand::wire $wiring XM OUT]]
} -result {6e-15 2e-15 4e-15}

test hand-units "MiM units are counted by their top net" -body {
    set parts [sample_parts units]
    list [dict size [dict get $parts units]] [dict get $parts unit]
} -result {3 {10.35 10.35}}

test hand-missing-role "a netlist without the mirror's output device fails and names the role" -body {
    nakprim::hand::fingers [dict get [sample_parts short [regsub -line {^X4 .*$} $sample {}]] devices]
} -returnCodes error -result {hand: the netlist has no finger of the role mirror_upper}

test hand-garbled-capacitor "a capacitor of no value fails" -body {
    sample_parts garbled [string map {"Cw4 xm VSS 5e-15" "Cw4 xm VSS 5e-15f"} $sample]
} -returnCodes error -match glob -result {*capacitor value '5e-15f'}

test hand-no-unit "a netlist without MiM units fails" -body {
    sample_parts nounit [regsub -all -line {^X1[123] .*$} $sample {}]
} -returnCodes error -match glob -result {*holds no MiM unit}

test hand-missing-netlist "a missing netlist fails" -body {
    nakprim::hand::read_netlist [file join $::scratch none.spice]
} -returnCodes error -match glob -result {*no such netlist}

# Composite transconductance
# With g_mL = 2, g_dsL = 1, g_mU = 3 and g_sU = 3 + 0.5 + 0.5 = 4, the internal node moves by
# (3 - 2)/(1 + 4) = 0.2 of the gate, and the composite gives 3 - 4 x 0.2 = 2.2.
test hand-composite "the composite's g_m is the hand figure" -body {
    format %.4f [nakprim::hand::composite_gm {gm 2 gds 1 gmbs 0} {gm 3 gmbs 0.5 gds 0.5}]
} -result 2.2000

# Margin
# The values put the pole at OUT at 1 MHz, eq. 9 at 500 kHz and the mirror at 400 kHz.
# At a crossing of 300 kHz the pair takes atan2(0.3, 1 - 0.09/0.5) = 20.10 degrees and the
# doublet atan(0.75) - atan(0.375) = 16.31 degrees, which leaves 53.59 degrees.
proc hand_values {} {
    set pi [expr {acos(-1)}]
    dict create gm9 [expr {2*$pi*1e6*1e-13*1e-11/1e-12}] cc 1e-12 cn1 1e-13 load 1e-11 \
        gmc [expr {2*$pi*5e5*1e-12}] cc2 0.9e-12 cxm 0.1e-12 gm7 [expr {2*$pi*4e5*1e-12}] cmd 1e-12
}

test hand-margin "the hand margin of three known poles is 53.59 degrees" -body {
    set result [nakprim::hand::margin [hand_values] 300e3]
    list [format %.2f [dict get $result pair_deg]] [format %.2f [dict get $result doublet_deg]] [format %.2f [dict get $result margin_deg]]
} -result {20.10 16.31 53.59}

# With the pole at OUT at 500 kHz the pair takes atan2(0.6, 1 - 0.09/0.25) = 43.15 degrees.
test hand-margin-output "halving the pole at OUT costs 23.1 degrees" -body {
    set values [dict replace [hand_values] gm9 [expr {[dict get [hand_values] gm9]/2}]]
    format %.1f [expr {[dict get [nakprim::hand::margin [hand_values] 300e3] margin_deg] - [dict get [nakprim::hand::margin $values 300e3] margin_deg]}]
} -result 23.1

# Fixtures of the extracted op-amp at its least-margin point, written by the study
# The hand figure must lie within the tolerance of the simulated one, and a factor of 2
# in the pole at OUT must put it outside.
set tolerance 10
foreach fixture [lsort [glob -nocomplain [file join $root tests cases hand_*.tcl]]] {
    set name [file rootname [file tail $fixture]]
    test $name-agrees "the hand margin of $name is within $tolerance degrees of the simulated one" -body {
        set values [nakprim::read_dict $fixture fixture]
        set hand [nakprim::hand::margin $values [expr {[dict get $values crossing_khz]*1e3}]]
        expr {abs([dict get $hand margin_deg] - [dict get $values simulated_deg]) <= $tolerance}
    } -result 1

    foreach {case factor} {halved 0.5 doubled 2} {
        test $name-$case "the pole at OUT of $name $case puts the hand margin outside the tolerance" -body {
            set values [nakprim::read_dict $fixture fixture]
            set changed [dict replace $values gm9 [expr {[dict get $values gm9]*$factor}]]
            set hand [nakprim::hand::margin $changed [expr {[dict get $values crossing_khz]*1e3}]]
            expr {abs([dict get $hand margin_deg] - [dict get $values simulated_deg]) > $tolerance}
        } -result 1
    }
}

test hand-fixtures "the fixtures of before and after the mend are there" -body {
    llength [glob -nocomplain [file join $root tests cases hand_*.tcl]]
} -result 2

file delete -force $scratch
cleanupTests
