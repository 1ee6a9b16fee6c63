# The CMRR attempts study: its edits, picks, verdicts and log reading
source [file join [file dirname [info script]] common.tcl]
source [file join $root doc studies cmrr_attempts.tcl]

# Small netlists
# One or two fingers of every device that an attempt edits, with M10L beside M1L
# so that a name that starts like another is not taken for it.
set small_before [join {
    "* small op-amp"
    ".subckt small VDD VSS INP INN OUT IBIAS"
    "XMB1L_1 XB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4"
    "XMB1U_1 VBP IBIAS XB1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1"
    "XMB1U_2 VBP IBIAS XB1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1"
    "XMT_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4"
    "XMT_2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4"
    "XM1L_1 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1"
    "XM3L_1 X3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5"
    "XM4L_1 X4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5"
    "XM7L_1 X7 MD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=15"
    "XM8L_1 XM MD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=15"
    "XM10L_1 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6"
    "XCC1_1 XB OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2"
    ".ends small"
} \n]

set small_kept [join {
    "* small kept op-amp"
    ".subckt small VDD VSS INP INN OUT IBIAS"
    "XMR_1 R IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4"
    "XMR1L_1 XR1 INN R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1"
    "XMR1U_1 VBP INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
    "XMR2L_1 XR2 INP R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1"
    "XMR2U_1 VBP INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
    "XMT_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4"
    ".ends small"
} \n]

# Finger lines of a device, name and size
proc fingers {text device} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp "^(X${device}_\\d+) \\S+ \\S+ \\S+ \\S+ \\S+ (w=\\S+ l=\\S+)$" $line - name size]} {
            lappend result "$name $size"
        }
    }
    return $result
}

proc attempt {name} {
    nakprim::attempts::netlist $name $::small_before $::small_kept
}

# Edits
test attempts-longer-tail "the longer tail gives MT four fingers of 14/16 on the tail's nets" -body {
    set text [attempt longer_tail]
    list [fingers $text MT] [regexp -all -line {^XMT_\d+ TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt } $text]
} -result {{{XMT_1 w=14 l=16} {XMT_2 w=14 l=16} {XMT_3 w=14 l=16} {XMT_4 w=14 l=16}} 4}

test attempts-larger-fold "the fold sources get 16 fingers of 12/10 and the mirror 2 of 4/20, M10L untouched" -body {
    set text [attempt larger_fold_and_mirror]
    list [llength [fingers $text M3L]] [lsort -unique [lmap finger [fingers $text M3L] {lrange $finger 1 end}]] \
        [lindex [fingers $text M3L] end 0] [llength [fingers $text M4L]] [fingers $text M7L] [fingers $text M8L] \
        [fingers $text M10L] [fingers $text M1L]
} -result {16 {{w=12 l=10}} XM3L_16 16 {{XM7L_1 w=4 l=20} {XM7L_2 w=4 l=20}} {{XM8L_1 w=4 l=20} {XM8L_2 w=4 l=20}} {{XM10L_1 w=12 l=6}} {{XM1L_1 w=5 l=1}}}

test attempts-replica "the replica drops MB1 and takes the kept lines of MR and its pair where MB1L stood" -body {
    set text [attempt replica]
    set lines [split $text \n]
    list [fingers $text MB1L] [fingers $text MB1U] [lindex $lines 3] [lrange $lines 4 8] [fingers $text MT]
} -result [list {} {} "XMR_1 R IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4" [list \
    "XMR1L_1 XR1 INN R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1" \
    "XMR1U_1 VBP INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5" \
    "XMR2L_1 XR2 INP R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1" \
    "XMR2U_1 VBP INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5" \
    "XMT_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4"] \
    {{XMT_1 w=3.5 l=4} {XMT_2 w=3.5 l=4}}]

test attempts-before-kept "before is the before netlist and kept the kept one, as they are" -body {
    list [expr {[attempt before] eq $small_before}] [expr {[attempt kept] eq $small_kept}]
} -result {1 1}

test attempts-missing-device "an edit of a device that the netlist lacks fails with its name" -body {
    nakprim::attempts::edit $small_before {fingers M5 2 12 1} $small_kept
} -returnCodes error -result {attempts: the netlist has no finger of M5}

test attempts-missing-graft "a graft of a device that the kept netlist lacks fails with its name" -body {
    nakprim::attempts::edit $small_before {graft {MB1L} {MR MR3L}} $small_kept
} -returnCodes error -result {attempts: the kept netlist has no finger of MR3L}

test attempts-missing-removed "a graft that drops a device the netlist lacks fails" -body {
    nakprim::attempts::edit $small_kept {graft {MB1L} {MR}} $small_kept
} -returnCodes error -result {attempts: the netlist has no finger of MB1L}

# 16 + 2 x 4 x 1 + 2 x 3.5 x 4 + 5 + 2 x 12 x 5 + 2 x 3 x 15 + 12 x 6 = 339, the MiM unit left out
test attempts-gate "a gate edit moves the gate of every finger of the device, and no other" -body {
    set text [nakprim::attempts::edit $small_before {gate MT VT} $small_kept]
    list [lsearch -all -inline [split $text \n] "XMT_*"] [llength [lsearch -all [split $text \n] "XMB1*IBIAS*"]]
} -result {{{XMT_1 TAIL VT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4} {XMT_2 TAIL VT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4}} 3}

test attempts-gate-missing "a gate edit of a device that the netlist lacks fails" -body {
    nakprim::attempts::edit $small_before {gate M5 VT} $small_kept
} -returnCodes error -result "attempts: the netlist has no finger of M5"

test attempts-add "an add edit puts its lines before the end of the subcircuit" -body {
    set text [nakprim::attempts::edit $small_before {add {"XMR_1 R VT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4"}} $small_kept]
    lrange [split $text \n] end-2 end
} -result {{XCC1_1 XB OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2} {XMR_1 R VT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4} {.ends small}}

test attempts-add-two-ends "an add edit into a text of two subcircuits fails" -body {
    nakprim::attempts::edit "$small_before\n$small_kept" {add {"XMR_1 R VT VSS VSS x w=1 l=1"}} $small_kept
} -returnCodes error -result "attempts: the netlist has 2 .ends lines, not one"

test attempts-gate-area "the gate area of the small netlist is the hand sum" -body {
    nakprim::attempts::gate_area [write_file [file join $scratch small.spice] $small_before]
} -result 339.0

# Picks
test attempts-pick-least "the least is picked whichever comes first" -body {
    list [nakprim::attempts::pick {{71.5 a} {68.2 b}} min] [nakprim::attempts::pick {{68.2 b} {71.5 a}} min]
} -result {{68.2 b} {68.2 b}}

test attempts-pick-greatest "the greatest is picked whichever comes first" -body {
    list [nakprim::attempts::pick {{1.31 a} {1.39 b}} max] [nakprim::attempts::pick {{1.39 b} {1.31 a}} max]
} -result {{1.39 b} {1.39 b}}

test attempts-pick-none "a gain margin of none is passed over, and a garbled value fails" -body {
    list [nakprim::attempts::pick {{none a} {7.5 b} {none c}} min] \
        [catch {nakprim::attempts::pick {{7.5 a} {nan b}} min} message] $message
} -result {{7.5 b} 1 {attempts: 'nan' at b is not a number}}

# Verdicts
test attempts-cmrr-under "a CMRR just under 70 dB is counted as under, 70 dB itself is not" -body {
    list [nakprim::attempts::count_under {69.99 70.0 85.3} 70.0] [nakprim::attempts::count_under {70.0 70.01} 70.0]
} -result {1 0}

test attempts-margin-miss "a window margin just under 25 mV is a miss, 25 mV holds" -body {
    lmap margin {24.9 25 none} {nakprim::attempts::window_verdict $margin}
} -result {miss holds miss}

test attempts-range-miss "a follower error just over 2 mV is a miss, either sign, and 2 mV holds" -body {
    lmap error {2.001 -2.001 2.0 -1.5} {nakprim::attempts::range_verdict $error}
} -result {miss miss holds holds}

# Points 500 to 620 mV, inside from 520 to 590, so the margin is min(30, 40) = 30 mV.
test attempts-window-edges "the window's edges and margin are those of the run around 0.55 V" -body {
    set sweep {}
    foreach millivolts {500 510 520 530 540 550 560 570 580 590 600 610 620} inside {0 0 1 1 1 1 1 1 1 1 0 1 1} {
        lappend sweep [list $millivolts $inside]
    }
    set edges [nakprim::attempts::window_edges $sweep]
    list $edges [nakprim::attempts::window_margin $edges]
} -result {{520 590} 30}

test attempts-window-centre "a window whose centre is outside has no edges and no margin" -body {
    set edges [nakprim::attempts::window_edges {{540 1} {550 0} {560 1}}]
    list $edges [nakprim::attempts::window_margin $edges]
} -result {{} none}

# Follower range by hand
# From the top down, 0.4, -1.0 and 1.9 mV hold at 260, 250 and 240 mV, and -2.1 mV at
# 230 mV does not, so the low edge is 240 mV even though 210 and 220 mV hold again.
# With the floor at 300 mV lowered to 220 mV, the worst error is -2.1 mV at 230 mV.
test attempts-range-hand "the low edge of a short made-up sweep is the one worked out by hand" -body {
    set sweep {{200 5.0} {210 1.2} {220 -0.3} {230 -2.1} {240 1.9} {250 -1.0} {260 0.4}}
    set floor $nakprim::attempts::range_floor
    set nakprim::attempts::range_floor 220
    set worst [nakprim::attempts::range_worst $sweep]
    set nakprim::attempts::range_floor $floor
    list [nakprim::attempts::range_edge $sweep] $worst
} -result {240 {-2.1 230}}

test attempts-range-top "a sweep whose top point misses has no low edge" -body {
    nakprim::attempts::range_edge {{200 0.1} {210 2.5}}
} -result none

# Logs
proc log_case {name text figures} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    write_file [file join $folder run.log] $text
    nakprim::attempts::read_log $folder $figures
}

test attempts-log-read "a whole log gives its figures" -body {
    log_case whole "Circuit: ac\ncmrr_db = 7.1250e+01\noffset_mv = -1.2\n" {cmrr_db offset_mv}
} -result {cmrr_db 7.1250e+01 offset_mv -1.2}

test attempts-log-missing "a log without a figure fails with its name" -body {
    log_case missing "Circuit: ac\ncmrr_db = 71.25\n" {cmrr_db offset_mv}
} -returnCodes error -match glob -result {attempts: */missing/run.log: no offset_mv}

test attempts-log-garbled "a garbled figure fails with its line" -body {
    log_case garbled "Circuit: ac\ncmrr_db = 7l.25\noffset_mv = -1.2\n" {cmrr_db offset_mv}
} -returnCodes error -match glob -result {attempts: */garbled/run.log: garbled figure: 'cmrr_db = 7l.25'}

test attempts-log-error "an ngspice error in a log fails" -body {
    log_case error "Circuit: ac\nError: no such vector out\ncmrr_db = 71.25\noffset_mv = -1.2\n" {cmrr_db offset_mv}
} -returnCodes error -match glob -result {attempts: */error/run.log: Error: no such vector out}

test attempts-log-absent "a run folder without a log fails" -body {
    nakprim::attempts::read_log [file join $scratch absent] {cmrr_db}
} -returnCodes error -match glob -result {attempts: */absent/run.log: no run log}

# Sample deck
test attempts-sample-deck "the sample deck takes the seed and prints the offset after its first op" -body {
    set deck [nakprim::attempts::sample_deck "* run\n.param MC_MM_SWITCH=1\n.option seed=1 \n.control\nop\nprint x\nop\n.endc\n" 17]
    list [regexp -all -line {^\.option seed=17$} $deck] [regexp -all {offset_mv = } $deck] \
        [lindex [split $deck \n] 5]
} -result {1 1 {let offset_mv = (v(out) - v(inp))*1e3}}

test attempts-sample-mismatch "a deck without mismatch fails" -body {
    nakprim::attempts::sample_deck "* run\n.param MC_MM_SWITCH=0\n.option seed=1\nop\n" 2
} -returnCodes error -result {attempts: the sample deck does not set MC_MM_SWITCH=1}

test attempts-options "a garbled worker count is refused" -body {
    nakprim::attempts::options {-workers 4x}
} -returnCodes error -result {mc: -workers W must be a whole number of at least 1, not '4x'}

file delete -force $scratch
cleanupTests
