# Sizing script: sizes against the netlist, equations against hand figures, worst picks
source [file join [file dirname [info script]] common.tcl]
source [file join $root blocks opamp sizing.tcl]

set netlist [file join $root blocks opamp nakprim_opamp.spice]
set report [file join $root blocks opamp sizing.md]

# Sizes that the script chose, with the MiM units that its report gives
proc chosen {} {
    set sizes [nakprim::sizing::sizes]
    if {![regexp {takes (\d+) units for CC1 and (\d+) for CC2} [read_file $::report] - cc1 cc2]} {
        error "the sizing report gives no MiM units"
    }
    set unit $nakprim::sizing::capacitor_unit
    dict set sizes CC1 [list type mim w [dict get $unit w] l [dict get $unit l] fingers $cc1]
    dict set sizes CC2 [list type mim w [dict get $unit w] l [dict get $unit l] fingers $cc2]
    return $sizes
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# Netlist against the script
test sizing-netlist-equal "the netlist holds the sizes that the script chose" -body {
    nakprim::sizing::compare_sizes [chosen] [nakprim::sizing::read_netlist $netlist]
} -result {}

test sizing-netlist-width "a changed finger width in a copy of the netlist is found" -body {
    set copy [write_file [file join $scratch width.spice] [regsub -all {(XM3L_\d+ [^\n]* w=)12 } [read_file $netlist] {\113 }]]
    nakprim::sizing::compare_sizes [chosen] [nakprim::sizing::read_netlist $copy]
} -result {{M3L w is 13, the sizing gives 12}}

test sizing-netlist-finger "a missing finger in a copy of the netlist is found" -body {
    set copy [write_file [file join $scratch finger.spice] [regsub {XM9U_12 [^\n]*\n} [read_file $netlist] {}]]
    nakprim::sizing::compare_sizes [chosen] [nakprim::sizing::read_netlist $copy]
} -result {{M9U fingers is 11, the sizing gives 12}}

test sizing-netlist-garbled "an unparsed line is refused with its number" -body {
    set copy [write_file [file join $scratch garbled.spice] "* test\nXM1L_1 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5\n"]
    nakprim::sizing::read_netlist $copy
} -returnCodes error -match glob -result "*line 2: unparsed line*"

test sizing-netlist-missing "a missing netlist is refused" -body {
    nakprim::sizing::read_netlist [file join $scratch none.spice]
} -returnCodes error -match glob -result "*no such netlist"

test sizing-netlist-mixed "fingers of different sizes under one name are refused" -body {
    set copy [write_file [file join $scratch mixed.spice] "XM1L_1 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2\nXM1L_2 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2\n"]
    nakprim::sizing::read_netlist $copy
} -returnCodes error -match glob -result "*M1L has fingers of different sizes"

# Sizing rules
test sizing-area-rule "the area rules of the lower devices hold" -body {
    set sizes [nakprim::sizing::sizes]
    set areas {}
    foreach name {M1L M3L M7L} {
        set size [dict get $sizes $name]
        lappend areas [expr {[dict get $size w]*[dict get $size l]*[dict get $size fingers]}]
    }
    set areas
} -result {360 480 90}

test sizing-area-refused "a lower device under its area rule is refused" -body {
    set saved $nakprim::sizing::groups
    dict set nakprim::sizing::groups mirror area 100
    set status [catch {nakprim::sizing::sizes} message]
    set nakprim::sizing::groups $saved
    list $status $message
} -result {1 {sizing: mirror lower device has 90 um2, under its area rule of 100 um2}}

test sizing-whole-fingers "a width that is no whole number of fingers is refused" -body {
    nakprim::sizing::fingers test 10 3
} -returnCodes error -result {sizing: test: W = 10 um is not a whole number of 3 um fingers}

# Equations against hand figures
# kT/q at 27 C is 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.865 mV.
test sizing-eq2-hand "eq. 2 gives 100 nA / (1.33 * 25.865 mV) = 2.907 uS" -body {
    close_to [nakprim::sizing::transconductance 100e-9 1.33 27] 2.907e-6 0.001
} -result 1

test sizing-eq4-hand "eq. 4 gives 1 + 10 + (2 + 0.5) uS * 1 MOhm * 10 MOhm = 36 MOhm" -body {
    close_to [nakprim::sizing::composite_resistance 1e6 10e6 2e-6 0.5e-6] 36e6 1e-9
} -result 1

test sizing-eq6-hand "eq. 6 gives 3 + 20 + 3 * 2.5 uS * 10 MOhm = 98" -body {
    close_to [nakprim::sizing::composite_gain 3e-6 1e6 2e-6 0.5e-6 10e6] 98 1e-9
} -result 1

test sizing-eq9-hand "eq. 9 gives 3.8663 uS / (2 pi 1.2 pF) = 512.8 kHz for 100 nA" -body {
    close_to [nakprim::sizing::zero_frequency 100e-9 27 1e-12 0.2e-12] 512.8e3 0.001
} -result 1

test sizing-pole-hand "a pole of 10 MOhm and 1 pF is at 15.92 kHz" -body {
    close_to [nakprim::sizing::pole_frequency 10e6 1e-12] 15.92e3 0.001
} -result 1

# 2.906 uS over 2 pi 2.46 pF is 188.0 kHz, and the zero of 3.866 uS over 2 pi 2.0 pF is at
# 307.6 kHz, which lifts the crossing to 188.0 / sqrt(1 - (188.0/307.6)^2) = 237.5 kHz.
test sizing-crossing-hand "a 188.0 kHz product with a zero at 307.6 kHz crosses at 237.5 kHz" -body {
    close_to [nakprim::sizing::crossing 2.906e-6 2.46e-12 307.6e3] 237.5e3 0.002
} -result 1

test sizing-crossing-none "a zero under the gain-bandwidth product leaves no crossing" -body {
    nakprim::sizing::crossing 2.906e-6 1e-12 300e3
} -result Inf

# With 0.2 pF units, a CC1 share of 2/11 and 5.80 uS of source transconductance in the
# cascodes, 13 units (2 and 11) have C_eff = 0.2 pF (2 + 0.93 x 11) = 2.446 pF,
# g_m1 / 2 pi C_eff = 189.1 kHz and a zero of CC2 at 5.80 uS / (2 pi 2.2 pF) = 419.6 kHz, so
# they cross at 189.1 / sqrt(1 - (189.1/419.6)^2) = 211.8 kHz, over the 210 kHz target.
# 14 units (3 and 11) cross at 192.3 kHz, under it.
test sizing-units-hand "the most units that still cross over 210 kHz are 2 for CC1 and 11 for CC2" -body {
    set units [nakprim::sizing::capacitor_units 2.906e-6 0.2e-12 0.93 5.80e-6]
    list [dict get $units CC1] [dict get $units CC2] [close_to [dict get $units crossing] 211.8e3 0.002]
} -result {2 11 1}

test sizing-units-none "a target that no unit count meets is refused" -body {
    set saved $nakprim::sizing::ugbw_target
    set nakprim::sizing::ugbw_target 10e6
    set status [catch {nakprim::sizing::capacitor_units 2.906e-6 0.2e-12 0.93 3.866e-6} message]
    set nakprim::sizing::ugbw_target $saved
    list $status $message
} -result {1 {sizing: no number of MiM units meets the unity-gain target of 10e6 Hz}}

# Worst picks, in both orders
test sizing-worst-least "the least of two values is picked in either order" -body {
    list [nakprim::sizing::worst {{3 a} {1 b}} min] [nakprim::sizing::worst {{1 b} {3 a}} min]
} -result {{1 b} {1 b}}

test sizing-worst-greatest "the greatest of two values is picked in either order" -body {
    list [nakprim::sizing::worst {{3 a} {1 b}} max] [nakprim::sizing::worst {{1 b} {3 a}} max]
} -result {{3 a} {3 a}}

test sizing-worst-empty "an empty list has no worst" -body {
    nakprim::sizing::worst {} min
} -returnCodes error -result {sizing: no value to pick a worst from}

test sizing-worst-sense "an unknown sense is refused" -body {
    nakprim::sizing::worst {{1 a}} least
} -returnCodes error -result {sizing: sense must be min or max, not 'least'}

test sizing-window-edges "the window stops at the first point under the bound on each side" -body {
    nakprim::sizing::window {{0.50 90} {0.40 70} {0.45 85} {0.55 95} {0.60 81} {0.65 79} {0.70 90}} 80 0.55
} -result {0.45 0.60}

test sizing-window-reasons "a tail under 4 kT/q and a gain under 80 dB are both named" -body {
    nakprim::sizing::window_reasons 79.5 {MT 0.070 M10U 0.300} -40
} -result {{gain 79.5 dB} {MT V_DS 0.070 V}}

test sizing-window-inside "a point with every device above 4 kT/q and 80 dB is inside" -body {
    nakprim::sizing::window_reasons 80.0 {MT 0.081 M10U 0.300} -40
} -result {}

test sizing-window-centre "a common mode under the bound has no window" -body {
    nakprim::sizing::window {{0.50 90} {0.55 70} {0.60 90}} 80 0.55
} -returnCodes error -result {sizing: the gain at the common mode is under 80 dB}

# Parsing of ngspice output
test sizing-figures "figures are read from name = value lines only" -body {
    nakprim::sizing::figures "Circuit: x\ngain_db = 1.5e+01\nnoise\nvx_v            =  4.2e-02\nbad = nan\n"
} -result {gain_db 1.5e+01 vx_v 4.2e-02}

test sizing-figures-missing "a figure that a deck did not print stops the sizing" -body {
    nakprim::sizing::need {gain_db 1} deck {gain_db vx_v}
} -returnCodes error -result {sizing: deck deck printed no vx_v}

# Planted fault netlist
test sizing-fault-netlist "input_upper_as_lower gives M1U and M2U the fingers of the lower devices" -body {
    set copy [nakprim::sizing::faulted_netlist $netlist [file join $scratch faulted.spice]]
    set faulted [nakprim::sizing::read_netlist $copy]
    list [dict get $faulted M1U] [dict get $faulted M2U] [dict get $faulted M1L]
} -result {{type n w 10 l 3 fingers 12} {type n w 10 l 3 fingers 12} {type n w 10 l 3 fingers 12}}

test sizing-fault-connection "the faulted upper fingers keep the fold nodes as drains" -body {
    set text [read_file [file join $scratch faulted.spice]]
    list [regexp {XM1U_1 XA INN X1 VSS } $text] [regexp {XM2U_1 XB INP X2 VSS } $text]
} -result {1 1}

cleanupTests
