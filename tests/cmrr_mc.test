# The CMRR study's device roles, deck copy, log reading and estimate
source [file join [file dirname [info script]] common.tcl]
source [file join $root doc studies cmrr_mc.tcl]

set fixtures [file join $root tests fixtures cmrr]
set sample_devices [read_file [file join $fixtures sample_12_devices.spice]]
set sample_log [read_file [file join $fixtures sample_12_log.txt]]
set classified [nakprim::cmrr::classify [nakprim::cmrr::devices $sample_devices]]
set figures [nakprim::cmrr::read_log $sample_log $classified]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

# A small netlist of one finger a role
proc small_netlist {{extra ""}} {
    return ".subckt nakprim_opamp_devices_1
X0 tail__t1 IBIAS__t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4
X1 x1__t3 INN__t1 tail__t4 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X2 tail__t5 INP x2__t2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X3 xa INN x1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X4 xb__t1 INP x2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X5 x7 md VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=15
X6 VSS md xm VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=15
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=15
$extra.ends nakprim_opamp_devices_1
.subckt nakprim_opamp VDD VSS INP INN OUT IBIAS
xnakprim_opamp_devices_1 a b c nakprim_opamp_devices_1
.ends nakprim_opamp
"
}

# Devices and roles
test cmrr-net-pieces "a piece of a net belongs to the net" -body {
    list [nakprim::cmrr::net_of INP__t8] [nakprim::cmrr::net_of xb__n27] [nakprim::cmrr::net_of VSS]
} -result {inp xb vss}

test cmrr-roles-small "each role takes its finger, with drain and source in either order" -body {
    set roles [nakprim::cmrr::classify [nakprim::cmrr::devices [small_netlist]]]
    list [dict get $roles tail] [dict get $roles lower_2] [dict get $roles mirror_output] [dict exists $roles replica_tail]
} -result {m.xdut.xnakprim_opamp_devices_1.x0.msky130_fd_pr__nfet_01v8_lvt m.xdut.xnakprim_opamp_devices_1.x2.msky130_fd_pr__nfet_01v8_lvt m.xdut.xnakprim_opamp_devices_1.x6.msky130_fd_pr__nfet_01v8_lvt 0}

test cmrr-roles-replica "a replica tail is found where there is one" -body {
    set roles [nakprim::cmrr::classify [nakprim::cmrr::devices [small_netlist "X8 r IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4\n"]]]
    dict get $roles replica_tail
} -result m.xdut.xnakprim_opamp_devices_1.x8.msky130_fd_pr__nfet_01v8_lvt

test cmrr-roles-sample "the extracted sample has the op-amp's fingers of each role" -body {
    lmap role {tail lower_1 lower_2 upper_1 upper_2 mirror_diode mirror_output} {llength [dict get $classified $role]}
} -result {4 8 8 20 20 2 2}

test cmrr-roles-missing "a netlist without the tail fails" -body {
    set text [string map {"tail__t1 IBIAS__t2" "tail__t1 VSS"} [small_netlist]]
    refusal {nakprim::cmrr::classify [nakprim::cmrr::devices $text]}
} -result "cmrr: no device of the role tail (nfet ibias {tail vss})"

test cmrr-devices-none "a netlist without a transistor fails" -body {
    refusal {nakprim::cmrr::devices ".subckt nakprim_opamp A\nR1 A B 1k\n.ends nakprim_opamp\n"}
} -result "cmrr: the netlist holds no transistor"

test cmrr-devices-short-line "a device line with too few nodes fails" -body {
    refusal {nakprim::cmrr::devices ".subckt nakprim_opamp A\nX1 a b sky130_fd_pr__nfet_01v8_lvt\n.ends nakprim_opamp\n"}
} -match glob -result "cmrr: line 2: a device line with too few nodes*"

test cmrr-devices-orphan "a device part that the top cell doesn't instance fails" -body {
    set text [string map {"xnakprim_opamp_devices_1 a b c nakprim_opamp_devices_1" ""} [small_netlist]]
    refusal {nakprim::cmrr::devices $text}
} -result "cmrr: the device part nakprim_opamp_devices_1 is not instanced in nakprim_opamp"

# Deck copy
test cmrr-deck-probes "the probes follow the first op and the node shares the CMRR" -body {
    set roles [nakprim::cmrr::classify [nakprim::cmrr::devices [small_netlist]]]
    set deck [nakprim::cmrr::deck "title\n.control\nop\nprint x\nop\nlet cmrr_db = -db(v(out))\nprint cmrr_db\n.endc" $roles]
    set lines [split $deck \n]
    list [lindex $lines 3] [llength [lsearch -all $lines "print @*"]] [lsearch $lines "let tail_cm = mag(v(xdut.tail))"] [lindex $lines end]
} -result {{print @m.xdut.xnakprim_opamp_devices_1.x0.msky130_fd_pr__nfet_01v8_lvt[id]} 28 34 .endc}

test cmrr-deck-no-op "a deck without op fails" -body {
    refusal {nakprim::cmrr::deck "title\nlet cmrr_db = 1\n" $classified}
} -result "cmrr: the deck has no op line"

test cmrr-deck-no-cmrr "a deck without the CMRR line fails" -body {
    refusal {nakprim::cmrr::deck "title\nop\n" $classified}
} -result "cmrr: the deck has no let cmrr_db line"

# Log reading
# The tail's fingers in the fixture are X75, X96, X160 and X206, whose currents
# add up to 196.53 nA.
test cmrr-log-sums "the fingers' figures add up by role" -body {
    list [lsort [lmap path [dict get $classified tail] {lindex [split $path .] 3}]] [format %.4e [dict get $figures tail id]]
} -result {{x160 x206 x75 x96} 1.9653e-07}

test cmrr-log-missing "a log without one finger's figure fails" -body {
    set text [join [lsearch -all -inline -not [split $sample_log \n] "*x8.*\\\[gm\\\]*"] \n]
    refusal {nakprim::cmrr::read_log $text $classified}
} -match glob -result "cmrr: the log prints no @m.xdut.xnakprim_opamp_devices_1.x8.msky130_fd_pr__nfet_01v8_lvt\\\[gm\\\]"

test cmrr-log-garbled "a garbled figure fails" -body {
    set text [regsub {tail_cm = \S+} $sample_log {tail_cm = 8.3.8e-01}]
    refusal {nakprim::cmrr::read_log $text $classified}
} -result "cmrr: tail_cm is '8.3.8e-01', not a number"

test cmrr-log-nan "a figure that is not a number fails" -body {
    set text [regsub {cmrr_db = \S+} $sample_log {cmrr_db = nan}]
    refusal {nakprim::cmrr::read_log $text $classified}
} -result "cmrr: cmrr_db is 'nan', not a number"

test cmrr-log-no-cmrr "a log without cmrr_db fails" -body {
    set text [regsub {cmrr_db = \S+} $sample_log {}]
    refusal {nakprim::cmrr::read_log $text $classified}
} -result "cmrr: the log prints no cmrr_db"

test cmrr-log-replica "a replica tail needs its node share" -body {
    set roles [dict merge $classified [dict create replica_tail [dict get $classified tail]]]
    refusal {nakprim::cmrr::read_log $sample_log $roles}
} -result "cmrr: the log prints no replica_cm"

# Estimate against the simulated figure of one sample
# Sample 12 carries the largest imbalance of the 40, 10.4 %, where the tail's
# share dominates. A factor of 2 in r_T or e moves the estimate by 6 dB.
test cmrr-estimate-sample "the estimate of sample 12 is within 3 dB of its CMRR" -body {
    set row [nakprim::cmrr::estimate $figures]
    expr {abs([dict get $row estimate_db] - [dict get $row simulated_db]) < 3}
} -result 1

test cmrr-estimate-hand "the estimate of sample 12 is the hand form of its figures" -body {
    set row [nakprim::cmrr::estimate $figures]
    set current [dict get $figures tail id]
    set rt [expr {1.0/[dict get $figures tail gds]}]
    set e [expr {2*abs([dict get $row mirror]*[dict get $figures lower_1 id] - [dict get $figures lower_2 id])/$current}]
    set hand [expr {20*log10(2*[dict get $row gm]*$rt/([dict get $figures tail_cm]*$e))}]
    list [format %.2f $hand] [format %.2f [dict get $row estimate_db]] [format %.2f [dict get $row simulated_db]]
} -result {62.18 62.18 62.39}

test cmrr-estimate-half-resistance "half the tail's output resistance takes the estimate 6 dB down and past 3 dB" -body {
    set halved $figures
    dict set halved tail gds [expr {2*[dict get $figures tail gds]}]
    set row [nakprim::cmrr::estimate $halved]
    list [format %.2f [expr {[dict get [nakprim::cmrr::estimate $figures] estimate_db] - [dict get $row estimate_db]}]] \
        [expr {abs([dict get $row estimate_db] - [dict get $row simulated_db]) < 3}]
} -result {6.02 0}

test cmrr-estimate-double-imbalance "twice the imbalance takes the estimate 6 dB down" -body {
    set skewed $figures
    set gain [expr {[dict get $figures mirror_output id]/[dict get $figures mirror_diode id]}]
    set i1 [dict get $figures lower_1 id]
    set i2 [dict get $figures lower_2 id]
    dict set skewed lower_2 id [expr {$i2 - ($gain*$i1 - $i2)}]
    set row [nakprim::cmrr::estimate $skewed]
    format %.2f [expr {[dict get [nakprim::cmrr::estimate $figures] estimate_db] - [dict get $row estimate_db]}]
} -result 6.02

test cmrr-estimate-tracked "a replica that tracks the tail exactly leaves no error to divide by" -body {
    set tracked $figures
    dict set tracked replica_tail [dict get $figures tail]
    dict set tracked replica_cm [dict get $figures tail_cm]
    refusal {nakprim::cmrr::estimate $tracked}
} -result "cmrr: the estimate has no common-mode error to divide by"

# Picks and verdicts
test cmrr-extremes-order "least and greatest in both orders" -body {
    list [nakprim::cmrr::extremes {{71.5 1} {58.1 2} {90.6 3}}] [nakprim::cmrr::extremes {{90.6 3} {58.1 2} {71.5 1}}]
} -result {{{58.1 2} {90.6 3}} {{58.1 2} {90.6 3}}}

test cmrr-extremes-empty "no sample fails the pick" -body {
    refusal {nakprim::cmrr::extremes {}}
} -result "cmrr: no sample to pick from"

test cmrr-verdict-limit "a figure just under 70 dB is a miss and 70 dB holds" -body {
    list [nakprim::cmrr::verdict 69.99] [nakprim::cmrr::verdict 70.0] [nakprim::cmrr::verdict 70.01]
} -result {miss holds holds}

test cmrr-report-misses "the report counts the samples under 70 dB" -body {
    set results [dict create \
        1 {current 2e-7 resistance 2e7 gm 2.9e-6 imbalance 0.05 share 0.84 mirror 1.0 tracked 0.0 estimate_db 71.0 simulated_db 69.99} \
        2 {current 2e-7 resistance 2e7 gm 2.9e-6 imbalance 0.01 share 0.84 mirror 1.0 tracked 0.0 estimate_db 85.0 simulated_db 80.0}]
    set text [nakprim::cmrr::report $results "Run: test."]
    list [regexp {\| samples under 70.0 dB \| 1 \|} $text] [regexp {\| least CMRR \| 69.99 dB, sample 1 \|} $text] [regexp {\| 1 \|[^\n]*\| miss \|} $text]
} -result {1 1 1}

# Options
test cmrr-options-samples "samples must be a whole number" -body {
    list [refusal {nakprim::cmrr::options {-samples x}}] [refusal {nakprim::cmrr::options {-samples 0}}] [refusal {nakprim::cmrr::options {-workers 2}}]
} -result {{mc: -samples N must be a whole number of at least 1, not 'x'} {mc: -samples N must be a whole number of at least 1, not '0'} {usage: tclsh doc/studies/cmrr_mc.tcl -samples N ?-workers W? ?-corner C? ?-temp T -vdd V? ?-build FOLDER? ?-report FILE?}}

test cmrr-options-point "a garbled temperature fails and a point is taken" -body {
    list [refusal {nakprim::cmrr::options {-samples 2 -temp cold}}] [dict get [nakprim::cmrr::options {-samples 2 -corner sf -temp -40 -vdd 0.81}] temp]
} -result {{cmrr: -temp must be a number, not 'cold'} -40}

file delete -force $scratch
cleanupTests
