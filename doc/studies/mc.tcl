# Monte Carlo study of the extracted op-amp under mismatch

source [file join [file dirname [file normalize [info script]]] crossings.tcl]

namespace eval ::nakprim::mc {
    # Benches
    # The offset study runs CI's own config, so that its samples 1 to 40 are those of
    # the offset_sigma row. The ac study adds sampled rows in a config of its own.
    variable benches {
        offset {
            title "Input offset under mismatch"
            config signoff/opamp.toml
            limits signoff/opamp.limits.toml
            figures {offset_mv}
            pictured offset_mv
        }
        ac {
            title "Loop gain, rejection and supply current under mismatch"
            config doc/studies/mc_opamp.toml
            limits doc/studies/mc_opamp.toml
            figures {phase_margin_deg ugbw_khz dc_gain_db supply_current_ua cmrr_db psrr_db}
            pictured phase_margin_deg
        }
    }

    # Nominal point of every corner
    variable nominal {temp 27 vdd 0.9}

    # CI's offset row, as the last signoff run of the op-amp left it
    variable ci_row offset_sigma
    variable ci_samples 40
    variable ci_values build/signoff/opamp/spec/values.csv

    # Normality
    variable chi_square_5 5.99
    variable normal_shares {68.3 95.4 99.7}

    # signoff's figures are taken from the values that the run logs print, so they
    # differ from the study's by rounding alone.
    variable agreement 1e-6
}

proc ::nakprim::mc::usage {} {
    error "usage: tclsh doc/studies/mc.tcl -bench offset|ac -samples N ?-workers W? ?-corner C? ?-temp T -vdd V? ?-build FOLDER?"
}

# Options
proc ::nakprim::mc::count {value name least} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < $least} {
        error "mc: $name must be a whole number of at least $least, not '$value'"
    }
    scan $value %d
}

proc ::nakprim::mc::options {arguments} {
    variable benches
    variable nominal
    if {[llength $arguments] % 2} {
        usage
    }
    set options [dict create -workers 2 -corner tt -build build/mc]
    foreach {key value} $arguments {
        if {$key ni {-bench -samples -workers -corner -temp -vdd -build}} {
            usage
        }
        dict set options $key $value
    }
    foreach key {-bench -samples} {
        if {![dict exists $options $key]} {
            usage
        }
    }

    set bench [dict get $options -bench]
    if {![dict exists $benches $bench]} {
        error "mc: unknown bench '$bench', which must be one of [join [dict keys $benches] { or }]"
    }
    # A sigma needs two samples.
    set result [dict create bench $bench \
        samples [count [dict get $options -samples] "-samples N" 2] \
        workers [count [dict get $options -workers] "-workers W" 1] \
        build [dict get $options -build]]

    set corner [dict get $options -corner]
    if {![regexp {^[A-Za-z]\w*$} $corner]} {
        error "mc: -corner C must be a corner's name, not '$corner'"
    }
    dict set result corner $corner

    # The offset study takes no point, so that its folders and seeds are those of CI's row.
    if {$bench eq "offset"} {
        foreach key {-temp -vdd} {
            if {[dict exists $options $key]} {
                error "mc: offset runs at the corner's own point, as CI's row does, so $key is for ac alone"
            }
        }
        return $result
    }
    foreach {key name} {-temp temp -vdd vdd} {
        set value [expr {[dict exists $options $key] ? [dict get $options $key] : [dict get $nominal $name]}]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "mc: $key must be a number, not '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# Sampled rows of a bench, by figure
proc ::nakprim::mc::rows {bench} {
    variable benches
    set spec [dict get $benches $bench]
    set result [dict create]
    foreach {name row figure} [::nakprim::crossings::bench_rows [dict get $spec limits] $bench] {
        if {[dict exists $row samples]} {
            dict set result $figure [dict merge $row [dict create name $name]]
        }
    }
    foreach figure [dict get $spec figures] {
        if {![dict exists $result $figure]} {
            error "mc: [dict get $spec limits]: no sampled row on $bench.$figure"
        }
    }
    return $result
}

# Sample runs
# Returns a dict from sample number to the seed and figures of its run. signoff
# leaves a plain run beside the samples for the included rows that have none,
# and that run is passed over.
proc ::nakprim::mc::samples {out bench figures count corner {temp ""} {vdd ""}} {
    set key [expr {$temp eq "" ? [list $corner] : [::nakprim::crossings::point $corner $temp $vdd]}]
    if {[catch {::nakprim::crossings::folders $out $bench 1} found]} {
        error "mc: $bench: $found"
    }
    foreach other [dict keys $found] {
        if {$other ne $key} {
            error "mc: $bench: [dict values [dict get $found $other]] ran at another corner or point"
        }
    }
    if {![dict exists $found $key]} {
        error "mc: $bench: no run folder under [file join $out spec $bench]"
    }
    set folders [dict get $found $key]
    foreach sample [dict keys $folders] {
        if {$sample > $count} {
            error "mc: $bench: sample $sample is beyond the $count samples asked for ([dict get $folders $sample])"
        }
    }

    set result [dict create]
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $folders $sample]} {
            error "mc: $bench: sample $sample has no run folder under [file join $out spec $bench]"
        }
        set folder [dict get $folders $sample]
        if {[catch {::nakprim::crossings::read_run [file join $folder run.log] $figures} run]} {
            error "mc: $bench: sample $sample: $run"
        }
        dict set result $sample [dict merge [dict create seed [seed $folder $sample]] $run]
    }
    return $result
}

# Seed of a sample's deck, which must be its number
proc ::nakprim::mc::seed {folder sample} {
    set path [file join $folder run.sp]
    if {![file exists $path]} {
        error "mc: sample $sample: $path: no deck"
    }
    set text [::nakprim::read_text $path deck]
    if {![regexp -line {^\s*\.option\s+seed\s*=\s*([0-9]+)\s*$} $text - seed]} {
        error "mc: sample $sample: $path: no .option seed line"
    }
    set seed [scan $seed %d]
    if {$seed != $sample} {
        error "mc: sample $sample ran with seed $seed"
    }
    return $seed
}

proc ::nakprim::mc::column {runs figure} {
    set values {}
    dict for {sample run} $runs {
        lappend values [dict get $run $figure]
    }
    return $values
}

# Statistics
proc ::nakprim::mc::mean {values} {
    expr {[tcl::mathop::+ {*}$values]/double([llength $values])}
}

# Skewness and excess kurtosis from the moments about the mean, divided by N
proc ::nakprim::mc::shape {values} {
    set mean [mean $values]
    set moments {0.0 0.0 0.0}
    foreach value $values {
        set deviation [expr {$value - $mean}]
        set moments [lmap moment $moments power {2 3 4} {expr {$moment + $deviation**$power}}]
    }
    lassign [lmap moment $moments {expr {$moment/[llength $values]}}] second third fourth
    if {$second == 0} {
        error "mc: every value is the same, so skewness and kurtosis are undefined"
    }
    list [expr {$third/$second**1.5}] [expr {$fourth/$second**2 - 3}]
}

proc ::nakprim::mc::jarque_bera {count skewness kurtosis} {
    expr {$count/6.0*($skewness**2 + $kurtosis**2/4.0)}
}

# Shares of the values within 1, 2 and 3 sigma of the mean, in percent
proc ::nakprim::mc::shares {values mean sigma} {
    lmap width {1 2 3} {
        set inside 0
        foreach value $values {
            if {abs($value - $mean) <= $width*$sigma} {
                incr inside
            }
        }
        expr {100.0*$inside/[llength $values]}
    }
}

proc ::nakprim::mc::summary {values} {
    set sigma [::nakprim::sizing::sigma $values]
    set mean [mean $values]
    lassign [shape $values] skewness kurtosis
    set count [llength $values]
    dict create count $count mean $mean sigma $sigma three_sigma [expr {3*$sigma}] \
        skewness $skewness skewness_error [expr {sqrt(6.0/$count)}] \
        kurtosis $kurtosis kurtosis_error [expr {sqrt(24.0/$count)}] \
        jarque_bera [jarque_bera $count $skewness $kurtosis] shares [shares $values $mean $sigma]
}

# Histogram
# Returns the least value, the bin width and the counts of equal bins from the
# least value to the greatest, which falls in the last bin.
proc ::nakprim::mc::bins {values} {
    set count [expr {max(1, min(30, int(ceil(sqrt([llength $values])))))}]
    set least [tcl::mathfunc::min {*}$values]
    set width [expr {([tcl::mathfunc::max {*}$values] - $least)/double($count)}]
    set counts [lrepeat $count 0]
    foreach value $values {
        set bin [bin $value $least $width $count]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    list $least $width $counts
}

proc ::nakprim::mc::bin {value least width count} {
    expr {$width > 0 ? max(0, min($count - 1, int(floor(($value - $least)/$width)))) : 0}
}

# Round steps of 1, 2 or 5 in a decade, about eight over the span
proc ::nakprim::mc::ticks {low high {least_step 0}} {
    set rough [expr {($high - $low)/8.0}]
    set decade [expr {10.0**floor(log10($rough))}]
    foreach factor {1 2 5 10} {
        set step [expr {max($least_step, $factor*$decade)}]
        if {$step >= $rough} {
            break
        }
    }
    set decimals [expr {max(0, -int(floor(log10($step))))}]
    set result {}
    for {set tick [expr {ceil($low/$step)}]} {$tick*$step <= $high + 1e-9*$step} {set tick [expr {$tick + 1}]} {
        lappend result [format %.${decimals}f [expr {$tick*$step}]]
    }
    return $result
}

proc ::nakprim::mc::svg_text {x y text {extra ""}} {
    set text [string map {& &amp; < &lt; > &gt;} $text]
    format {<text x="%.1f" y="%.1f" %s>%s</text>} $x $y $extra $text
}

proc ::nakprim::mc::svg_line {x1 y1 x2 y2 style} {
    format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" %s/>} $x1 $y1 $x2 $y2 $style
}

# Histogram picture, with the normal density of the same mean and sigma
proc ::nakprim::mc::histogram {path values label title} {
    set mean [mean $values]
    set sigma [::nakprim::sizing::sigma $values]
    lassign [bins $values] least bin_width counts
    set count [llength $values]

    # Scales
    # The axis spans the samples and mean +-3.5 sigma, so that the markers always show.
    set size {width 720 height 440 left 80 right 30 top 70 bottom 70}
    set plot_width [expr {[dict get $size width] - [dict get $size left] - [dict get $size right]}]
    set plot_height [expr {[dict get $size height] - [dict get $size top] - [dict get $size bottom]}]
    set base [expr {[dict get $size top] + $plot_height}]
    set low [expr {min($least, $mean - 3.5*$sigma)}]
    set high [expr {max([tcl::mathfunc::max {*}$values], $mean + 3.5*$sigma)}]
    set density [expr {$count*$bin_width/($sigma*sqrt(2*acos(-1)))}]
    set y_ticks [ticks 0 [expr {1.1*max([tcl::mathfunc::max {*}$counts], $density)}] 1]
    set top_count [expr {max([lindex $y_ticks end], 1.1*max([tcl::mathfunc::max {*}$counts], $density))}]
    set x [list apply {{left span low high value} {expr {$left + $span*($value - $low)/($high - $low)}}} \
        [dict get $size left] $plot_width $low $high]
    set y [list apply {{base span top value} {expr {$base - $span*$value/$top}}} $base $plot_height $top_count]

    set lines {}
    lappend lines [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" font-family="sans-serif" font-size="12">} \
        [dict get $size width] [dict get $size height] [dict get $size width] [dict get $size height]]
    lappend lines {<rect width="100%" height="100%" fill="white"/>}
    lappend lines [svg_text [expr {[dict get $size width]/2.0}] 24 $title {text-anchor="middle" font-size="15"}]
    lappend lines [svg_text [expr {[dict get $size width]/2.0}] 42 \
        "Bars: samples per bin. Curve: normal density of the same mean and sigma." {text-anchor="middle" fill="#555555"}]

    # Bars
    set bin 0
    foreach number $counts {
        set left_edge [{*}$x [expr {$least + $bin*$bin_width}]]
        set right_edge [{*}$x [expr {$least + ($bin + 1)*$bin_width}]]
        set bar_top [{*}$y $number]
        lappend lines [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="#9db9d8" stroke="#3c5a7a"/>} \
            $left_edge $bar_top [expr {max(0.5, $right_edge - $left_edge)}] [expr {$base - $bar_top}]]
        incr bin
    }

    # Normal curve
    set points {}
    for {set step 0} {$step <= 200} {incr step} {
        set value [expr {$low + ($high - $low)*$step/200.0}]
        set height_at [expr {$density*exp(-0.5*(($value - $mean)/$sigma)**2)}]
        lappend points [format "%s%.1f %.1f" [expr {$step ? "L" : "M"}] [{*}$x $value] [{*}$y $height_at]]
    }
    lappend lines "<path fill=\"none\" stroke=\"#b03030\" stroke-width=\"2\" d=\"[join $points { }]\"/>"

    # Mean and 3 sigma
    foreach {offset name style} {0 mean {stroke="#222222" stroke-width="1.5"} -3 "-3 sigma" {stroke="#222222" stroke-dasharray="6,4"}
                                  3 "+3 sigma" {stroke="#222222" stroke-dasharray="6,4"}} {
        set position [{*}$x [expr {$mean + $offset*$sigma}]]
        lappend lines [svg_line $position [dict get $size top] $position $base $style]
        lappend lines [svg_text $position [expr {[dict get $size top] - 6}] $name {text-anchor="middle"}]
    }

    # Axes
    lappend lines [svg_line [dict get $size left] $base [expr {[dict get $size left] + $plot_width}] $base {stroke="black"}]
    lappend lines [svg_line [dict get $size left] $base [dict get $size left] [dict get $size top] {stroke="black"}]
    foreach tick [ticks $low $high] {
        set position [{*}$x $tick]
        lappend lines [svg_line $position $base $position [expr {$base + 5}] {stroke="black"}]
        lappend lines [svg_text $position [expr {$base + 20}] $tick {text-anchor="middle"}]
    }
    foreach tick $y_ticks {
        set position [{*}$y $tick]
        lappend lines [svg_line [expr {[dict get $size left] - 5}] $position [dict get $size left] $position {stroke="black"}]
        lappend lines [svg_text [expr {[dict get $size left] - 9}] [expr {$position + 4}] $tick {text-anchor="end"}]
    }
    lappend lines [svg_text [expr {[dict get $size left] + $plot_width/2.0}] [expr {$base + 48}] $label {text-anchor="middle"}]
    set middle [expr {[dict get $size top] + $plot_height/2.0}]
    lappend lines [svg_text 24 $middle "samples per bin" "text-anchor=\"middle\" transform=\"rotate(-90 24 $middle)\""]
    lappend lines </svg>

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# signoff's figures
proc ::nakprim::mc::fields {line} {
    set result {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,?)(.*)$} $rest - field separator rest]} {
            lappend result [string map {{""} {"}} $field]
        } elseif {[regexp {^([^,"]*)(,?)(.*)$} $rest - field separator rest]} {
            lappend result $field
        }
        if {$separator eq ""} {
            break
        }
    }
    if {$rest ne ""} {
        error "unparsed line '$line'"
    }
    return $result
}

# Rows of a values.csv that signoff wrote, each a dict of its columns
proc ::nakprim::mc::values_rows {path} {
    set header {row where value unit netlist}
    set lines [split [string trimright [::nakprim::read_text $path "signoff values file"] \n] \n]
    if {[catch {fields [lindex $lines 0]} found] || $found ne $header} {
        error "mc: $path: the header is not [join $header ,]"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {fields $line} row] || [llength $row] != [llength $header]} {
            error "mc: $path: line $number: unparsed line '$line'"
        }
        set entry [dict create]
        foreach key $header value $row {
            dict set entry $key $value
        }
        lappend result $entry
    }
    return $result
}

# signoff's statistic of a sampled row at a corner, which must be one number
proc ::nakprim::mc::signoff_sigma {path row corner count} {
    set where "$corner, sigma of $count samples"
    set found {}
    foreach entry [values_rows $path] {
        if {[dict get $entry row] eq $row && [dict get $entry where] eq $where} {
            lappend found [dict get $entry value]
        }
    }
    if {[llength $found] != 1} {
        error "mc: $path: [llength $found] $row rows at '$where', where one is expected"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "mc: $path: $row at '$where' is not a number: '$value'"
    }
    return $value
}

proc ::nakprim::mc::agrees {value reference} {
    variable agreement
    expr {abs($value - $reference) <= $agreement*abs($reference)}
}

# The study's sigma against signoff's statistic of the same samples
proc ::nakprim::mc::check_sigma {path row corner count sigma} {
    set figure [signoff_sigma $path $row $corner $count]
    if {![agrees $sigma $figure]} {
        error "mc: signoff's $row over $count samples is $figure, where the samples give [format %.10g $sigma]"
    }
    return $figure
}

# signoff's value of every sample of the study's rows, which must be the one read here
proc ::nakprim::mc::check_samples {path runs rows corner temp vdd} {
    set found [dict create]
    foreach entry [values_rows $path] {
        if {![regexp {^(\S+) temp=(\S+) vdd=(\S+) sample ([0-9]+)$} [dict get $entry where] - where celsius volts sample]} {
            continue
        }
        if {[::nakprim::crossings::point $where $celsius $volts] ne [::nakprim::crossings::point $corner $temp $vdd]} {
            error "mc: $path: a sample row at '[dict get $entry where]', away from the study's point"
        }
        set key [list [dict get $entry row] [scan $sample %d]]
        if {[dict exists $found $key]} {
            error "mc: $path: [lindex $key 0] of sample [lindex $key 1] is given twice"
        }
        dict set found $key [dict get $entry value]
    }
    dict for {figure row} $rows {
        set name [dict get $row name]
        dict for {sample run} $runs {
            if {![dict exists $found [list $name $sample]]} {
                error "mc: $path: no $name row of sample $sample"
            }
            set value [dict get $found [list $name $sample]]
            if {![string is double -strict $value] || ![agrees [dict get $run $figure] $value]} {
                error "mc: $path: signoff's $name of sample $sample is $value, where its run log gives [dict get $run $figure]"
            }
        }
    }
}

# CI's figure of the offset row on the extracted netlist, or words for its absence
proc ::nakprim::mc::ci_figure {path} {
    variable ci_row
    set missing "not found: $path holds no $ci_row row, see make signoff"
    if {![file exists $path]} {
        return $missing
    }
    set found {}
    foreach entry [values_rows $path] {
        if {[dict get $entry row] eq $ci_row && [dict get $entry netlist] eq "layout"} {
            lappend found [dict get $entry value]
        }
    }
    if {![llength $found]} {
        return $missing
    }
    if {[llength $found] > 1 || ![string is double -strict [lindex $found 0]]} {
        error "mc: $path: the $ci_row rows on the extracted netlist read '[join $found {, }]', where one number is expected"
    }
    lindex $found 0
}

# Results
proc ::nakprim::mc::write_csv {path runs figures} {
    set handle [open $path w]
    puts $handle [join [concat sample seed $figures] ,]
    dict for {sample run} $runs {
        puts $handle [join [concat $sample [lmap key [concat seed $figures] {dict get $run $key}]] ,]
    }
    close $handle
    return $path
}

proc ::nakprim::mc::show {value} {
    ::nakprim::sizing::format_value $value 5
}

proc ::nakprim::mc::spread {runs summaries rows} {
    set table {}
    dict for {figure summary} $summaries {
        lassign [::nakprim::crossings::extremes $runs $figure] least greatest
        lappend table [list $figure [dict get $rows $figure unit] [show [dict get $summary mean]] \
            [show [dict get $summary sigma]] [show [dict get $summary three_sigma]] \
            [show [lindex $least 0]] [lindex $least 1] [show [lindex $greatest 0]] [lindex $greatest 1] \
            [limit_words [dict get $rows $figure]]]
    }
    ::nakprim::sizing::table {figure unit mean sigma 3-sigma least sample greatest sample limit} $table
}

proc ::nakprim::mc::limit_words {row} {
    lassign [::nakprim::spec::limit $row] sense bound
    set words "[expr {$sense eq "min" ? "at least" : "at most"}] $bound"
    if {[dict exists $row statistic]} {
        set words "[dict get $row statistic] $words"
    }
    if {[stretch $row]} {
        append words " (stretch)"
    }
    return $words
}

proc ::nakprim::mc::stretch {row} {
    expr {[dict exists $row stretch] && [dict get $row stretch]}
}

proc ::nakprim::mc::normality {summaries} {
    variable chi_square_5
    variable normal_shares
    set table {}
    set words {}
    dict for {figure summary} $summaries {
        set row [list $figure]
        foreach key {skewness skewness_error kurtosis kurtosis_error jarque_bera} {
            lappend row [format %.3f [dict get $summary $key]]
        }
        foreach share [dict get $summary shares] {
            lappend row [format "%.1f %%" $share]
        }
        lappend table $row
        set statistic [format %.3f [dict get $summary jarque_bera]]
        if {[dict get $summary jarque_bera] > $chi_square_5} {
            lappend words "The Jarque-Bera statistic of $figure is $statistic, over $chi_square_5, so normality is rejected at 5 %."
        } else {
            lappend words "The Jarque-Bera statistic of $figure is $statistic, under $chi_square_5, so normality is not rejected at 5 %."
        }
    }
    lappend table [list normal 0 - 0 - "under $chi_square_5" {*}[lmap share $normal_shares {format "%.1f %%" $share}]]

    set text "Skewness and excess kurtosis are taken from the moments about the mean over N, and their standard errors are sqrt(6/N) and sqrt(24/N). "
    append text "The Jarque-Bera statistic, N/6 (S^2 + K^2/4), is compared with $chi_square_5, the 5 % point of chi-square with two degrees of freedom. "
    append text "It follows chi-square only as N grows, so with few samples the test is a rough one. "
    append text "The last columns give the share of samples within 1, 2 and 3 sigma of the mean.\n\n"
    append text [::nakprim::sizing::table {figure skewness "standard error" "excess kurtosis" "standard error" Jarque-Bera \
        "within 1 sigma" "within 2 sigma" "within 3 sigma"} $table] \n
    append text [join $words \n] \n
}

# Samples that miss a row's limit, as list items
proc ::nakprim::mc::misses {runs rows figures} {
    set items {}
    foreach figure $figures {
        set row [dict get $rows $figure]
        set bounds {}
        foreach {sense bound} [::nakprim::spec::limit $row] {
            lappend bounds $sense $bound limit
        }
        dict for {sample run} $runs {
            set value [dict get $run $figure]
            if {[::nakprim::crossings::verdict $value $bounds] ne ""} {
                set words [expr {[dict exists $row min] ? "under [dict get $row min]" : "over [dict get $row max]"}]
                append words " [dict get $row unit][expr {[stretch $row] ? ", a stretch row" : ""}]"
                lappend items "sample $sample: $figure [show $value] [dict get $row unit], $words"
            }
        }
    }
    return $items
}

# Sigma of the offset beside signoff's figures
proc ::nakprim::mc::offset_sigmas {runs summary signoff_figure ci} {
    variable ci_samples
    variable ci_row
    variable ci_values
    set count [dict get $summary count]
    set table [list [list "this study" $count [show [dict get $summary sigma]]] \
        [list "signoff, this run" $count [show $signoff_figure]]]
    if {$count >= $ci_samples} {
        set first [::nakprim::sizing::sigma [lrange [column $runs offset_mv] 0 $ci_samples-1]]
        lappend table [list "this study, first $ci_samples samples" $ci_samples [show $first]]
    } else {
        lappend table [list "this study, first $ci_samples samples" $ci_samples "not computed, the study has $count samples"]
    }
    lappend table [list "CI, $ci_row in $ci_values" $ci_samples [expr {[string is double -strict $ci] ? [show $ci] : $ci}]]

    set text "[::nakprim::sizing::table {figure samples "sigma (mV)"} $table]\n"
    append text "The study's sigma agrees with signoff's statistic of the same samples to within a part in a million. "
    if {$count >= $ci_samples && [string is double -strict $ci]} {
        if {[agrees $first $ci]} {
            append text "Its first $ci_samples samples give CI's figure to within a part in a million.\n"
        } else {
            append text "Its first $ci_samples samples do not give CI's figure, so $ci_values is from another netlist or corner.\n"
        }
    } elseif {$count >= $ci_samples} {
        append text "Its first $ci_samples samples were not compared with CI's figure, which $ci_values does not hold.\n"
    } else {
        append text "The study has fewer than $ci_samples samples, so none were compared with CI's figure.\n"
    }
    return $text
}

proc ::nakprim::mc::report {options command run summaries runs rows picture extra} {
    variable benches
    variable ci_row
    variable ci_samples
    set bench [dict get $options bench]
    set count [dict get $options samples]
    set spec [dict get $benches $bench]
    set text "Generated by `make mc` (`$command`) at $run, which ran `[dict get $options ran]`. Do not edit it by hand.\n\n"
    append text "# [dict get $spec title]\n\n"
    if {$bench eq "offset"} {
        append text "The offset bench ran on the extracted op-amp at [dict get $options corner] with mismatch on, $count samples with seeds 1 to $count. "
        append text "It runs at the corner's own point with CI's config, so samples 1 to $ci_samples are those of the specification's $ci_row row.\n\n"
    } else {
        append text "The ac bench ran on the extracted op-amp at [dict get $options corner], [dict get $options temp] C and [dict get $options vdd] V with mismatch on, $count samples with seeds 1 to $count.\n\n"
    }
    append text "## Spread\n\n"
    append text "The least and greatest are given with their sample numbers, and sample K ran with seed K. "
    append text "Each limit is the specification's.\n\n"
    append text [spread $runs $summaries $rows] \n
    append text $extra
    append text "## Normality\n\n"
    append text [normality $summaries] \n
    set figure [dict get $spec pictured]
    append text "## Histogram\n\n"
    append text "The bars count the samples of $figure in equal bins from the least to the greatest. "
    append text "The curve is the normal density of the same mean and sigma, and the lines mark the mean and 3 sigma either side.\n\n"
    append text "!\[Histogram of $figure\]($picture)\n"
}

proc ::nakprim::mc::main {args} {
    variable benches
    variable ci_row
    variable ci_values
    set options [options $args]
    set bench [dict get $options bench]
    set count [dict get $options samples]
    set corner [dict get $options corner]
    set spec [dict get $benches $bench]
    set figures [dict get $spec figures]

    set root $::nakprim::sizing::root
    cd $root
    set pex [file join build pex nakprim_opamp.spice]
    if {![file exists $pex]} {
        error "mc: $pex: no extracted op-amp, run make pex first"
    }
    set rows [rows $bench]
    set run [::nakprim::crossings::commit]

    # Stale results
    # A study that fails leaves none of its outputs, so that no older report stands for it.
    set build [dict get $options build]
    set name [expr {$bench eq "offset" ? "offset" : "ac_$corner"}]
    set picture [expr {$bench eq "offset" ? "offset_histogram.svg" : "${name}_phase_margin_histogram.svg"}]
    file mkdir $build
    file delete [file join $build $name.csv] [file join $build $name.md] [file join $build $picture]

    # Samples
    set out [file join $build ${name}_run]
    set command [list signoff sim [dict get $spec config] $bench --samples $count -j [dict get $options workers] \
        --corner $corner]
    set temp ""
    set vdd ""
    if {$bench eq "ac"} {
        set temp [dict get $options temp]
        set vdd [dict get $options vdd]
        lappend command --at temp=$temp --at vdd=$vdd
    }
    lappend command --out $out
    dict set options ran [::nakprim::crossings::run_sim "mc: $bench" $command $out]
    set runs [samples $out $bench $figures $count $corner $temp $vdd]

    # Statistics
    set summaries [dict create]
    foreach figure $figures {
        dict set summaries $figure [summary [column $runs $figure]]
    }
    if {$bench eq "offset"} {
        set summary [dict get $summaries offset_mv]
        set signoff_figure [check_sigma [file join $out spec values.csv] $ci_row $corner $count [dict get $summary sigma]]
        set extra "## Sigma beside signoff's\n\n"
        append extra [offset_sigmas $runs $summary $signoff_figure [ci_figure $ci_values]] \n
        set row [dict get $rows offset_mv]
        append extra "The specification's $ci_row row allows a sigma of at most [dict get $row max] [dict get $row unit] over [dict get $row samples] samples. "
        append extra "The sigma over $count samples [expr {[dict get $summary sigma] <= [dict get $row max] ? "holds it" : "misses it"}].\n\n"
    } else {
        check_samples [file join $out spec values.csv] $runs $rows $corner $temp $vdd
        set items [misses $runs $rows $figures]
        set extra "## Samples that miss a limit\n\n"
        append extra "Every sample must hold the specification's limits in the table above, and a stretch row's target is listed too. "
        append extra "signoff's own value of every sample, in its values.csv, agrees with the one read from the run log.\n\n"
        if {[llength $items]} {
            foreach item $items {
                append extra "- $item\n"
            }
            append extra \n
        } else {
            append extra "No sample misses a limit.\n\n"
        }
    }

    # Outputs
    set pictured [dict get $spec pictured]
    set title "$pictured over $count samples at $corner[expr {$bench eq "ac" ? ", $temp C, $vdd V" : ""}]"
    histogram [file join $build $picture] [column $runs $pictured] "$pictured ([dict get $rows $pictured unit])" $title
    write_csv [file join $build $name.csv] $runs $figures
    set command "tclsh doc/studies/mc.tcl [join $args]"
    set handle [open [file join $build $name.md] w]
    puts -nonewline $handle [report $options $command $run $summaries $runs $rows $picture $extra]
    close $handle
    puts "mc: wrote [file join $build $name.md], [file join $build $name.csv] and [file join $build $picture]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::nakprim::mc::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
