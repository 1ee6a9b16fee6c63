# The mismatch study's statistics and checks on run folders written here
source [file join [file dirname [info script]] common.tcl]
source [file join $root doc studies mc.tcl]

# signoff's output folder of an offset study, one sample a value
proc write_samples {name values {corner tt} {point ""}} {
    set out [file join $::scratch $name]
    file delete -force $out
    set sample 0
    foreach value $values {
        incr sample
        set folder [file join $out spec offset ${corner}${point}_sample_$sample]
        file mkdir $folder
        write_file [file join $folder run.log] "Circuit: offset\noffset_mv = $value\n"
        write_file [file join $folder run.sp] "* offset\n.option seed=$sample \n.end\n"
    }
    return $out
}

proc read_samples {out count} {
    nakprim::mc::samples $out offset {offset_mv} $count tt
}

proc refusal {arguments} {
    if {[catch {nakprim::mc::options $arguments} message]} {
        return $message
    }
    return accepted
}

proc offsets {values} {
    set runs [dict create]
    set sample 0
    foreach value $values {
        dict set runs [incr sample] [dict create seed $sample offset_mv $value]
    }
    return $runs
}

# Spread
# 1 2 3 4 5: mean 3, sigma sqrt(10/4) = 1.58114, 3-sigma 4.74342.
test mc-spread "mean, sigma and 3-sigma of a fixed list are the hand figures" -body {
    set summary [nakprim::mc::summary {1 2 3 4 5}]
    lmap key {mean sigma three_sigma} {format %.5f [dict get $summary $key]}
} -result {3.00000 1.58114 4.74342}

test mc-least-greatest "the least and greatest are picked with their samples, the least first" -body {
    set runs [offsets {-2.5 3.1 0.4}]
    nakprim::mc::spread $runs [dict create offset_mv [nakprim::mc::summary [nakprim::mc::column $runs offset_mv]]] \
        [nakprim::mc::rows offset]
} -match glob -result {*| -2.5000 | 1 | 3.1000 | 2 | sigma at most 3 |*}

test mc-greatest-least "the least and greatest are picked with their samples, the greatest first" -body {
    set runs [offsets {3.1 0.4 -2.5}]
    nakprim::mc::spread $runs [dict create offset_mv [nakprim::mc::summary [nakprim::mc::column $runs offset_mv]]] \
        [nakprim::mc::rows offset]
} -match glob -result {*| -2.5000 | 3 | 3.1000 | 1 | sigma at most 3 |*}

# Sample count
test mc-count-refused "N of 0, -3, abc, 1.5, 5x or empty is refused with N named" -body {
    lmap count {0 -3 abc 1.5 5x {}} {refusal [list -bench offset -samples $count]}
} -result [lmap count {0 -3 abc 1.5 5x {}} {
    string cat "mc: -samples N must be a whole number of at least 2, not '$count'"
}]

test mc-count-taken "N of 40 and 08 are read as decimal" -body {
    list [dict get [nakprim::mc::options {-bench offset -samples 40}] samples] \
        [dict get [nakprim::mc::options {-bench offset -samples 08}] samples]
} -result {40 8}

test mc-workers-refused "a garbled worker count is refused" -body {
    refusal {-bench offset -samples 40 -workers 2x}
} -result {mc: -workers W must be a whole number of at least 1, not '2x'}

test mc-bench-refused "an unknown bench is refused" -body {
    refusal {-bench slew -samples 40}
} -result {mc: unknown bench 'slew', which must be one of offset or ac}

test mc-offset-point "the offset study takes no temperature" -body {
    refusal {-bench offset -samples 40 -temp -40}
} -match glob -result {*-temp is for ac alone}

test mc-ac-point "the ac study runs at the nominal point unless told, and refuses a garbled one" -body {
    set options [nakprim::mc::options {-bench ac -samples 4 -corner ss_passive_low}]
    list [dict get $options temp] [dict get $options vdd] [refusal {-bench ac -samples 4 -vdd 0.8l}]
} -result {27 0.9 {mc: -vdd must be a number, not '0.8l'}}

test mc-no-pex "a study without the extracted op-amp fails before signoff runs" -body {
    set saved $nakprim::sizing::root
    set here [pwd]
    set nakprim::sizing::root $::scratch
    set status [catch {nakprim::mc::main -bench offset -samples 40} message]
    set nakprim::sizing::root $saved
    cd $here
    list $status $message
} -result {1 {mc: build/pex/nakprim_opamp.spice: no extracted op-amp, run make pex first}}

# Sample runs
test mc-samples "every sample is read with its seed" -body {
    set runs [read_samples [write_samples whole {0.5 -1.2 2.0}] 3]
    list [dict keys $runs] [dict get $runs 2]
} -result {{1 2 3} {seed 2 offset_mv -1.2}}

test mc-sample-missing "a missing sample folder fails with its number" -body {
    set out [write_samples gap {0.5 -1.2 2.0 0.1}]
    file delete -force [file join $out spec offset tt_sample_3]
    read_samples $out 4
} -returnCodes error -match glob -result {mc: offset: sample 3 has no run folder*}

test mc-sample-beyond "a sample folder beyond N fails with its number" -body {
    read_samples [write_samples extra {0.5 -1.2 2.0 0.1}] 3
} -returnCodes error -match glob -result {mc: offset: sample 4 is beyond the 3 samples asked for*}

test mc-sample-log "a sample folder without its run log fails with its number" -body {
    set out [write_samples nolog {0.5 -1.2 2.0}]
    file delete [file join $out spec offset tt_sample_2 run.log]
    read_samples $out 3
} -returnCodes error -match glob -result {mc: offset: sample 2: *no run log}

test mc-sample-garbled "a garbled figure fails with its sample" -body {
    read_samples [write_samples garbled {0.5 -1.2e-O1 2.0}] 3
} -returnCodes error -match glob -result {mc: offset: sample 2: *garbled figure: 'offset_mv = -1.2e-O1'}

test mc-sample-seed "a sample run with another seed fails" -body {
    set out [write_samples seed {0.5 -1.2 2.0}]
    write_file [file join $out spec offset tt_sample_2 run.sp] ".option seed=7\n"
    read_samples $out 3
} -returnCodes error -result {mc: sample 2 ran with seed 7}

test mc-sample-corner "a run at another corner fails" -body {
    set out [write_samples corner {0.5 -1.2}]
    file mkdir [file join $out spec offset ss_sample_1]
    read_samples $out 2
} -returnCodes error -match glob -result {*ss_sample_1 ran at another corner or point}

test mc-plain-run "the ac study passes over the plain run at its point and reads the samples" -body {
    set out [file join $::scratch plain]
    file delete -force $out
    set base [file join $out spec ac ss_passive_low_temp_-40.0_vdd_0.81]
    foreach folder [list $base ${base}_sample_1 ${base}_sample_2] seed {0 1 2} {
        file mkdir $folder
        write_file [file join $folder run.log] "phase_margin_deg = 6$seed.5\n"
        write_file [file join $folder run.sp] ".option seed=$seed\n"
    }
    nakprim::mc::samples $out ac {phase_margin_deg} 2 ss_passive_low -40 0.81
} -result {1 {seed 1 phase_margin_deg 61.5} 2 {seed 2 phase_margin_deg 62.5}}

# Shape
test mc-skewness-symmetric "a symmetric list has no skewness" -body {
    lindex [nakprim::mc::shape {-2 -1 0 1 2}] 0
} -result 0.0

# 0 0 0 3 is a Bernoulli list with p = 1/4: skewness (1 - 2p)/sqrt(p(1 - p)) = 2/sqrt(3)
# and excess kurtosis (1 - 6p(1 - p))/(p(1 - p)) = -2/3.
test mc-skewness-skewed "a skewed list has the hand skewness and kurtosis" -body {
    lmap value [nakprim::mc::shape {0 0 0 3}] {format %.6f $value}
} -result [list [format %.6f [expr {2/sqrt(3)}]] [format %.6f [expr {-2.0/3}]]]

# Jarque-Bera of 0 0 0 3: 4/6 (4/3 + (4/9)/4) = 26/27.
test mc-jarque-bera "Jarque-Bera of a hand list is the hand figure" -body {
    set summary [nakprim::mc::summary {0 0 0 3}]
    format %.6f [dict get $summary jarque_bera]
} -result [format %.6f [expr {26.0/27}]]

# 1 2 3 4 5: mean 3 and sigma 1.58, so 3 of 5 lie within 1 sigma and all within 2.
test mc-shares "the shares within 1, 2 and 3 sigma are counted" -body {
    dict get [nakprim::mc::summary {1 2 3 4 5}] shares
} -result {60.0 100.0 100.0}

test mc-shape-flat "a list of one value has no shape" -body {
    nakprim::mc::shape {1.5 1.5 1.5}
} -returnCodes error -match glob -result {*undefined}

# Histogram
# 0 to 10 in ceil(sqrt(11)) = 4 bins of 2.5: 0 1 2, 3 4, 5 6 7 and 8 9 10, the greatest closing the last.
test mc-bins "the bin counts add up to N with the least and greatest in the end bins" -body {
    set values {7 3 10 0 5 9 1 6 2 8 4}
    lassign [nakprim::mc::bins $values] least width counts
    set ends [lmap value {0 10} {nakprim::mc::bin $value $least $width [llength $counts]}]
    list [tcl::mathop::+ {*}$counts] $counts $ends
} -result {11 {3 2 3 3} {0 3}}

test mc-picture "the picture has a bar a bin, the curve and the three marks" -body {
    set path [nakprim::mc::histogram [file join $::scratch picture.svg] {1 2 2 3 3 3 4 4 5} "offset_mv (mV)" title]
    set text [read_file $path]
    list [regexp -all {<rect x=} $text] [regexp -all {<path } $text] \
        [regexp -all {>(mean|-3 sigma|\+3 sigma)</text>} $text] [string match "*>offset_mv (mV)</text>*" $text]
} -result {3 1 3 1}

# Results
test mc-csv "the CSV has a header and one line a sample" -body {
    set path [nakprim::mc::write_csv [file join $::scratch offset.csv] [offsets {0.5 -1.2 2.0 0.1}] {offset_mv}]
    split [string trimright [read_file $path] \n] \n
} -result {sample,seed,offset_mv 1,1,0.5 2,2,-1.2 3,3,2.0 4,4,0.1}

test mc-misses "a sample under a limit is listed with its number" -body {
    set runs [dict create 1 {phase_margin_deg 60.1} 2 {phase_margin_deg 49.9} 3 {phase_margin_deg 50}]
    nakprim::mc::misses $runs [nakprim::mc::rows ac] {phase_margin_deg}
} -result {{sample 2: phase_margin_deg 49.900 deg, under 50 deg}}

test mc-misses-stretch "a sample under a stretch row's target is listed as such" -body {
    set runs [dict create 1 {psrr_db 71.2 cmrr_db 69.9} 2 {psrr_db 69.5 cmrr_db 70.1}]
    nakprim::mc::misses $runs [nakprim::mc::rows ac] {cmrr_db psrr_db}
} -result {{sample 1: cmrr_db 69.900 dB, under 70 dB} {sample 2: psrr_db 69.500 dB, under 70 dB, a stretch row}}

test mc-rows "the study's limits are the specification's" -body {
    set differences {}
    dict for {figure row} [nakprim::mc::rows ac] {
        dict for {name locked} $nakprim::spec::rows {
            if {[dict get $locked figure] eq [dict get $row figure]} {
                lappend differences [expr {[nakprim::spec::limit $locked] eq [nakprim::spec::limit $row]}]
            }
        }
    }
    return $differences
} -result {1 1 1 1 1 1}

# signoff's figures
proc values_file {name rows} {
    write_file [file join $::scratch $name.csv] "row,where,value,unit,netlist\n[join $rows \n]\n"
}

test mc-signoff-agrees "signoff's figure of the same samples is taken when it agrees" -body {
    set path [values_file agree [list {offset_sigma,"tt, sigma of 5 samples",1.5811388300841898,mV,layout}]]
    nakprim::mc::check_sigma $path offset_sigma tt 5 [nakprim::sizing::sigma {1 2 3 4 5}]
} -result 1.5811388300841898

test mc-signoff-disagrees "signoff's figure disagreeing with the study's sigma fails" -body {
    set path [values_file disagree [list {offset_sigma,"tt, sigma of 5 samples",1.5811,mV,layout}]]
    nakprim::mc::check_sigma $path offset_sigma tt 5 [nakprim::sizing::sigma {1 2 3 4 5}]
} -returnCodes error -match glob -result {mc: signoff's offset_sigma over 5 samples is 1.5811, where the samples give 1.58113883*}

test mc-signoff-missing "a values file without the study's row fails" -body {
    set path [values_file other [list {offset_sigma,"tt, sigma of 40 samples",1.77,mV,layout}]]
    nakprim::mc::check_sigma $path offset_sigma tt 5 1.77
} -returnCodes error -match glob -result {*0 offset_sigma rows at 'tt, sigma of 5 samples', where one is expected}

proc ac_values {phase_margin} {
    set rows {}
    foreach {name figure} {mc_phase_margin phase_margin_deg mc_ugbw ugbw_khz mc_dc_gain dc_gain_db mc_supply_current supply_current_ua mc_cmrr cmrr_db mc_psrr psrr_db} {
        foreach sample {1 2} {
            set value [expr {$name eq "mc_phase_margin" && $sample == 2 ? $phase_margin : [dict get [ac_runs] $sample $figure]}]
            lappend rows "$name,ss_passive_low temp=-40.0 vdd=0.81 sample $sample,$value,x,layout"
        }
    }
    values_file ac_$phase_margin $rows
}

proc ac_runs {} {
    dict create 1 {phase_margin_deg 72.5958 ugbw_khz 340.2427 dc_gain_db 101.0017 supply_current_ua 1.2567704625 cmrr_db 88.41 psrr_db 75.02} \
        2 {phase_margin_deg 72.4544 ugbw_khz 326.4468 dc_gain_db 101.0707 supply_current_ua 1.1963399044 cmrr_db 101.7 psrr_db 78.35}
}

test mc-signoff-samples "signoff's value of each ac sample must be the one read from its log" -body {
    set rows [nakprim::mc::rows ac]
    list [nakprim::mc::check_samples [ac_values 7.2454400000e+01] [ac_runs] $rows ss_passive_low -40 0.81] \
        [catch {nakprim::mc::check_samples [ac_values 72.4] [ac_runs] $rows ss_passive_low -40 0.81} message] $message
} -match glob -result {{} 1 {*signoff's mc_phase_margin of sample 2 is 72.4, where its run log gives 72.4544}}

test mc-ci-figure "CI's figure is read from the row on the extracted netlist" -body {
    nakprim::mc::ci_figure [values_file ci [list {offset_sigma,"tt, sigma of 40 samples",1.51,mV,schematic} \
        {offset_sigma,"tt, sigma of 40 samples",1.7747177815420383,mV,layout}]]
} -result 1.7747177815420383

test mc-ci-absent "no CI figure gives words, never a number" -body {
    list [nakprim::mc::ci_figure [file join $::scratch none.csv]] \
        [nakprim::mc::ci_figure [values_file no_ci [list {dc_gain,tt_passive_low temp=-40.0 vdd=0.81,104.6,dB,layout}]]]
} -match glob -result {{not found: */none.csv holds no offset_sigma row, see make signoff} {not found: */no_ci.csv holds no offset_sigma row, see make signoff}}

file delete -force $scratch
cleanupTests
