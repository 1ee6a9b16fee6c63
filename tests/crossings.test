# The crossing table's generator on run folders written here
source [file join [file dirname [info script]] common.tcl]
source [file join $root doc studies crossings.tcl]

# A run log as ngspice writes it, with the ac figures given
proc ac_log {figures {extra ""}} {
    set text "Circuit: ac bench\nWarning: Eta0 = -7.4e-05 is negative.\n"
    dict for {name value} $figures {
        append text "$name = $value\n"
    }
    append text $extra
}

proc ac_figures {{changes {}}} {
    set figures [dict create supply_current_ua 1.25 dc_gain_db 104.6 coarse_hz 3.9e+05 \
        coarse_phase -125.9 ugbw_hz 3.8e+05 wrapped_phase -125.5 ugbw_khz 383.6 \
        phase_margin_deg 60.5 coarse_turn_hz 1.2e+06 gain_margin_db 11.2 cmrr_db 87.9 \
        psrr_db 73.1 noise_1k_nv 117.0]
    dict merge $figures $changes
}

# signoff's output folder for a study, one log per point, with changes at some points
proc write_study {name study {changes {}} {skip {}}} {
    set out [file join $::scratch $name]
    file delete -force $out
    foreach key [nakprim::crossings::grid $study] {
        if {$key in $skip} {
            continue
        }
        lassign $key corner celsius volts
        set folder [file join $out spec $study ${corner}_temp_[format %.1f $celsius]_vdd_$volts]
        file mkdir $folder
        set figures [ac_figures [expr {[dict exists $changes $key] ? [dict get $changes $key] : {}}]]
        write_file [file join $folder run.log] [ac_log $figures]
    }
    return $out
}

proc read_case {name text} {
    set path [write_file [file join $::scratch $name.log] $text]
    set spec [dict get $nakprim::crossings::studies ac]
    nakprim::crossings::read_run $path [dict get $spec figures] [dict get $spec optional] [dict get $spec none]
}

# Run logs
test crossings-read "a whole log gives every figure" -body {
    dict get [read_case whole [ac_log [ac_figures]]] phase_margin_deg
} -result 60.5

test crossings-missing-log "a missing log fails" -body {
    nakprim::crossings::read_run [file join $::scratch nothing.log] {phase_margin_deg}
} -returnCodes error -match glob -result {*no run log}

test crossings-garbled "a figure that is not a number fails" -body {
    read_case garbled [ac_log [ac_figures {phase_margin_deg 6o.5}]]
} -returnCodes error -match glob -result {*garbled figure: 'phase_margin_deg = 6o.5'}

test crossings-nan "a figure of nan fails" -body {
    read_case nan [ac_log [ac_figures {ugbw_khz nan}]]
} -returnCodes error -match glob -result {*garbled figure*}

test crossings-empty-figure "a figure with no value fails" -body {
    read_case empty "[ac_log [dict remove [ac_figures] cmrr_db]]cmrr_db =\n"
} -returnCodes error -match glob -result {*garbled figure: 'cmrr_db ='}

test crossings-missing-figure "a log without a figure fails" -body {
    read_case short [ac_log [dict remove [ac_figures] psrr_db]]
} -returnCodes error -match glob -result {*no psrr_db}

test crossings-error "an ngspice error fails" -body {
    read_case error [ac_log [ac_figures] "Error: no such vector t_db\n"]
} -returnCodes error -match glob -result {*Error: no such vector t_db}

test crossings-optional "a measure the deck prints only at a crossing may be missing" -body {
    dict get [read_case optional [ac_log [dict remove [ac_figures] coarse_turn_hz]]] coarse_turn_hz
} -result -

test crossings-no-phase-crossing "the deck's words for no phase crossing read as none" -body {
    set text [ac_log [dict remove [ac_figures] gain_margin_db coarse_turn_hz] "gain_margin: none, the loop phase stays above -180 degrees up to 100 MHz\n"]
    dict get [read_case none $text] gain_margin_db
} -result none

test crossings-none-and-value "a gain margin printed beside the words for none fails" -body {
    read_case both [ac_log [ac_figures] "gain_margin: none, the loop phase stays above -180 degrees up to 100 MHz\n"]
} -returnCodes error -match glob -result {*printed beside*}

test crossings-twice "a figure printed twice fails" -body {
    read_case twice "[ac_log [ac_figures]]dc_gain_db = 99\n"
} -returnCodes error -match glob -result {*dc_gain_db is printed twice}

# Grid
test crossings-grid-size "the op-amp's grid has 40 points and a primitive's 20" -body {
    list [llength [nakprim::crossings::grid ac]] [llength [nakprim::crossings::grid mirror]]
} -result {40 20}

test crossings-collect "a whole grid is read" -body {
    set out [write_study whole ac]
    dict size [nakprim::crossings::collect ac $out]
} -result 40

test crossings-point-left-out "a grid with a point left out fails" -body {
    set out [write_study gap ac {} [list {fs_passive_high 85 0.99}]]
    nakprim::crossings::collect ac $out
} -returnCodes error -result {crossings: ac: no run at fs_passive_high, 85 C, 0.99 V}

test crossings-point-outside "a run at a point outside the grid fails" -body {
    set out [write_study extra ac]
    set folder [file join $out spec ac tt_passive_low_temp_27.0_vdd_0.9]
    file mkdir $folder
    write_file [file join $folder run.log] [ac_log [ac_figures]]
    nakprim::crossings::collect ac $out
} -returnCodes error -match glob -result {*tt_passive_low, 27 C, 0.9 V is not a point of the grid}

test crossings-no-folder "a study that never ran fails" -body {
    nakprim::crossings::collect ac [file join $::scratch never]
} -returnCodes error -match glob -result {*no run folders}

# Least and greatest
proc margins {first second} {
    dict create {ss_passive_low -40 0.81} [dict create phase_margin_deg $first] \
        {tt_passive_high 85 0.99} [dict create phase_margin_deg $second]
}

test crossings-extremes-forward "the least and greatest are found with the least first" -body {
    nakprim::crossings::extremes [margins 49.7 80.4] phase_margin_deg
} -result {{49.7 {ss_passive_low -40 0.81}} {80.4 {tt_passive_high 85 0.99}}}

test crossings-extremes-reverse "the least and greatest are found with the greatest first" -body {
    nakprim::crossings::extremes [margins 80.4 49.7] phase_margin_deg
} -result {{49.7 {tt_passive_high 85 0.99}} {80.4 {ss_passive_low -40 0.81}}}

test crossings-extremes-none "a figure of none at some points takes the rest" -body {
    nakprim::crossings::extremes [margins none 12.5] phase_margin_deg
} -result {{12.5 {tt_passive_high 85 0.99}} {12.5 {tt_passive_high 85 0.99}}}

# Bounds
test crossings-bounds "the phase margin has the specification's row and the target" -body {
    dict get [nakprim::crossings::bounds ac] phase_margin_deg
} -result {min 50 limit min 55 target}

test crossings-just-under "a phase margin just under 50 degrees misses the limit" -body {
    nakprim::crossings::verdict 49.99 [dict get [nakprim::crossings::bounds ac] phase_margin_deg]
} -result {limit missed, under target}

test crossings-at-target "a phase margin of 55 degrees holds both" -body {
    nakprim::crossings::verdict 55 [dict get [nakprim::crossings::bounds ac] phase_margin_deg]
} -result {}

test crossings-just-over-current "a supply current just over 1.5 uA misses the limit" -body {
    set bounds [dict get [nakprim::crossings::bounds ac] supply_current_ua]
    list [nakprim::crossings::verdict 1.5001 $bounds] [nakprim::crossings::verdict 1.5 $bounds]
} -result {{limit missed} {}}

test crossings-gain-margin "a gain margin just under 10 dB is under target, and none is no miss" -body {
    set bounds [dict get [nakprim::crossings::bounds ac] gain_margin_db]
    list [nakprim::crossings::verdict 9.99 $bounds] [nakprim::crossings::verdict none $bounds]
} -result {{under target} {}}

test crossings-stretch "a PSRR under 70 dB misses a stretch row" -body {
    nakprim::crossings::verdict 69.9 [dict get [nakprim::crossings::bounds ac] psrr_db]
} -result {stretch missed}

test crossings-section-miss "the section marks a miss with its point" -body {
    set out [write_study miss ac [dict create {ss_passive_low -40 0.81} {phase_margin_deg 49.66}]]
    set text [nakprim::crossings::section ac [nakprim::crossings::collect ac $out]]
    list [string match "*phase_margin_deg 49.66 at ss_passive_low, -40 C, 0.81 V (limit missed, under target)*" $text] \
        [string match "*| phase_margin_deg | 49.66 | ss_passive_low, -40 C, 0.81 V | 60.50 |*" $text]
} -result {1 1}

# Samples
proc write_samples {name values {skip {}}} {
    set out [file join $::scratch $name]
    file delete -force $out
    foreach key [nakprim::crossings::grid pair_mc] {
        lassign $key corner celsius volts
        set sample 0
        foreach value $values {
            incr sample
            if {$sample in $skip} {
                continue
            }
            set folder [file join $out spec pair_mc ${corner}_temp_${celsius}_vdd_${volts}_sample_$sample]
            file mkdir $folder
            write_file [file join $folder run.log] "offset_mv = $value\n"
        }
    }
    return $out
}

proc forty {} {
    set values {}
    for {set k 0} {$k < 40} {incr k} {
        lappend values [expr {$k % 2 ? 1.0 : -1.0}]
    }
    return $values
}

# 20 values of +1 and 20 of -1 have a mean of 0 and a sigma of sqrt(40/39).
test crossings-sigma "the pair's sigma over 40 samples is the hand figure" -body {
    set out [write_samples samples [forty]]
    set figures [dict get [nakprim::crossings::collect pair_mc $out] {fs -40 0.81}]
    list [dict get $figures offset_mv_mean] [format %.6f [dict get $figures offset_mv_sigma]]
} -result [list 0.0 [format %.6f [expr {sqrt(40.0/39)}]]]

test crossings-sample-missing "a missing sample fails" -body {
    nakprim::crossings::collect pair_mc [write_samples gap [forty] {17}]
} -returnCodes error -match glob -result {*has no sample 17}

test crossings-sample-extra "a sample past the count fails" -body {
    nakprim::crossings::collect pair_mc [write_samples extra [concat [forty] 0.5]]
} -returnCodes error -match glob -result {*has 41 runs, not 40 samples}

test crossings-pair-bound "the pair's sigma is judged against its row" -body {
    nakprim::crossings::verdict 2.01 [dict get [nakprim::crossings::bounds pair_mc] offset_mv_sigma]
} -result {limit missed}

# signoff sim in a run, through a stand-in on PATH that prints the given text and exits 1
proc fake_signoff {text} {
    set bin [file join $::scratch bin]
    file mkdir $bin
    set script [write_file [file join $bin signoff] "#!/bin/sh\ncat <<'END'\n$text\nEND\nexit 1\n"]
    file attributes $script -permissions 0755
    set ::env(PATH) "$bin:$::env(PATH)"
}

test crossings-run-missed-row "a run whose rows miss but which finishes is taken" -body {
    set saved $::env(PATH)
    fake_signoff "row phase_margin, missed: 49.66 deg\nNot a sign-off. Extracted netlists; runs in x"
    set status [catch {nakprim::crossings::simulate ac [file join $::scratch run_missed] 2} result]
    set ::env(PATH) $saved
    list $status [string match "signoff sim doc/studies/crossings_opamp.toml ac -j 2 *" $result]
} -result {0 1}

test crossings-run-crash "a run that stops before its closing line fails" -body {
    set saved $::env(PATH)
    fake_signoff "Traceback (most recent call last):\nKeyError: 'corner'"
    set status [catch {nakprim::crossings::simulate ac [file join $::scratch run_crash] 2} result]
    set ::env(PATH) $saved
    list $status $result
} -result {1 {crossings: ac: signoff sim did not finish: KeyError: 'corner'}}

file delete -force $scratch
cleanupTests
