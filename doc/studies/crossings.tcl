# Crossing runs of the op-amp and the primitive samples after extraction

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] blocks opamp sizing.tcl]
source [file join $::nakprim::sizing::root blocks opamp spec.tcl]

namespace eval ::nakprim::crossings {
    variable ended ""
    variable temperatures {-40 85}
    variable supplies {0.81 0.99}
    variable processes {tt ss ff sf fs}

    # Studies
    # The op-amp's passive corners come from the locked limits under the names
    # tt_passive_low and tt_passive_high, and its crossings config adds the others.
    # A sampled study reads each point's samples 1 to N and reports their sigma.
    variable studies {
        ac {
            title "Op-amp ac bench"
            config doc/studies/crossings_opamp.toml
            limits signoff/opamp.limits.toml
            passives {low high}
            figures {supply_current_ua dc_gain_db coarse_hz coarse_phase coarse_turn_hz ugbw_hz
                     wrapped_phase ugbw_khz phase_margin_deg turn_gain_db gain_margin_db cmrr_db psrr_db
                     noise_1k_nv}
            optional {coarse_hz coarse_phase coarse_turn_hz ugbw_hz wrapped_phase turn_gain_db}
            none {gain_margin_db {gain_margin: none}}
        }
        composite {
            title "Composite samples"
            config doc/studies/crossings_primitives.toml
            limits signoff/primitives.limits.toml
            figures {n_vgs_v p_vsg_v n_id_na p_id_na n_vx_v p_vx_v n_gain_db p_gain_db}
        }
        mirror {
            title "Mirror sample"
            config doc/studies/crossings_primitives.toml
            limits signoff/primitives.limits.toml
            figures {out_current_na in_voltage_v ratio_error_pct}
        }
        pair_mc {
            title "Centroid pair sample"
            config doc/studies/crossings_primitives.toml
            limits signoff/primitives.limits.toml
            figures {offset_mv}
            samples 40
        }
    }

    # ngspice prints an intermediate measure as name = value too, so only the
    # figures above are read, and any other name = value line is passed over.
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
}

# Grid of a study, as {corner temperature supply} points
proc ::nakprim::crossings::corners {study} {
    variable processes
    variable studies
    set spec [dict get $studies $study]
    if {![dict exists $spec passives]} {
        return $processes
    }
    set corners {}
    foreach process $processes {
        foreach passive [dict get $spec passives] {
            lappend corners ${process}_passive_$passive
        }
    }
    return $corners
}

proc ::nakprim::crossings::grid {study} {
    variable temperatures
    variable supplies
    set points {}
    foreach corner [corners $study] {
        foreach celsius $temperatures {
            foreach volts $supplies {
                lappend points [point $corner $celsius $volts]
            }
        }
    }
    return $points
}

# A point's key, with the numbers in one form whatever the folder's
proc ::nakprim::crossings::point {corner celsius volts} {
    list $corner [format %g $celsius] [format %g $volts]
}

proc ::nakprim::crossings::describe {point} {
    lassign $point corner celsius volts
    return "$corner, $celsius C, $volts V"
}

# Figures of one run log
# Fails on a missing log, an ngspice error, a figure that is not a number and a
# figure that is missing. An optional figure may be missing, and a figure with a
# 'none' text reads as none where that text is printed instead.
proc ::nakprim::crossings::read_run {path figures {optional {}} {none {}}} {
    variable number
    if {![file exists $path]} {
        error "crossings: $path: no run log"
    }
    set text [::nakprim::read_text $path "run log"]
    set errors [regexp -all -inline -line {^.*(?:Error|failed!).*$} $text]
    if {[llength $errors]} {
        error "crossings: $path: [string trim [lindex $errors 0]]"
    }

    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=(.*)$} $line - name value]} {
            continue
        }
        if {$name ni $figures} {
            continue
        }
        set value [string trim $value]
        if {![regexp $number $value]} {
            error "crossings: $path: garbled figure: '[string trim $line]'"
        }
        if {[dict exists $found $name]} {
            error "crossings: $path: $name is printed twice"
        }
        dict set found $name $value
    }

    set result [dict create]
    foreach name $figures {
        if {[dict exists $found $name]} {
            if {[dict exists $none $name] && [string first [dict get $none $name] $text] >= 0} {
                error "crossings: $path: $name is printed beside '[dict get $none $name]'"
            }
            dict set result $name [dict get $found $name]
        } elseif {[dict exists $none $name] && [string first [dict get $none $name] $text] >= 0} {
            dict set result $name none
        } elseif {$name in $optional} {
            dict set result $name -
        } else {
            error "crossings: $path: no $name"
        }
    }
    return $result
}

# Run folders of a bench under signoff's output, by point
# signoff names a folder CORNER_temp_T_vdd_V, or CORNER alone for a run at the
# corner's own point, which only a bare study takes, and a sample's folder ends
# in _sample_K. A bare folder's key is the corner alone.
proc ::nakprim::crossings::folders {out bench {bare 0}} {
    set base [file join $out spec $bench]
    if {![file isdirectory $base]} {
        error "crossings: $base: no run folders"
    }
    set result [dict create]
    foreach folder [lsort [glob -nocomplain -types d -directory $base *]] {
        set name [file tail $folder]
        set sample 0
        regexp {^(.+)_sample_(\d+)$} $name - name sample
        if {[regexp {^(.+)_temp_([-+\d.]+)_vdd_([\d.]+)$} $name - corner celsius volts]} {
            set key [point $corner $celsius $volts]
        } elseif {$bare} {
            set key [list $name]
        } else {
            error "crossings: $folder: a run folder of no known point"
        }
        dict set result $key [scan $sample %d] $folder
    }
    return $result
}

# Figures of every point of a study, checked against its grid
proc ::nakprim::crossings::collect {study out} {
    variable studies
    set spec [dict get $studies $study]
    set figures [dict get $spec figures]
    set optional [expr {[dict exists $spec optional] ? [dict get $spec optional] : {}}]
    set none [expr {[dict exists $spec none] ? [dict get $spec none] : {}}]
    set samples [expr {[dict exists $spec samples] ? [dict get $spec samples] : 0}]
    set found [folders $out $study]

    set grid [grid $study]
    foreach key [dict keys $found] {
        if {$key ni $grid} {
            error "crossings: $study: [describe $key] is not a point of the grid"
        }
    }

    set result [dict create]
    foreach key $grid {
        if {![dict exists $found $key]} {
            error "crossings: $study: no run at [describe $key]"
        }
        set runs [dict get $found $key]
        if {!$samples} {
            if {[dict keys $runs] ne {0}} {
                error "crossings: $study: [describe $key] has sample runs, where one run is expected"
            }
            dict set result $key [read_run [file join [dict get $runs 0] run.log] $figures $optional $none]
            continue
        }

        set values {}
        for {set sample 1} {$sample <= $samples} {incr sample} {
            if {![dict exists $runs $sample]} {
                error "crossings: $study: [describe $key] has no sample $sample"
            }
            set run [read_run [file join [dict get $runs $sample] run.log] $figures]
            lappend values [dict get $run [lindex $figures 0]]
        }
        if {[dict size $runs] != $samples} {
            error "crossings: $study: [describe $key] has [dict size $runs] runs, not $samples samples"
        }
        set mean [expr {[tcl::mathop::+ {*}$values]/double($samples)}]
        dict set result $key [dict create "[lindex $figures 0]_mean" $mean "[lindex $figures 0]_sigma" [::nakprim::sizing::sigma $values]]
    }
    return $result
}

# Limits of a study's figures, from the specification and the stability targets
# Returns a dict from figure to {sense value kind}, where kind is limit, stretch or target.
proc ::nakprim::crossings::bounds {study} {
    variable studies
    set spec [dict get $studies $study]
    set result [dict create]
    foreach {name row figure} [bench_rows [dict get $spec limits] $study] {
        if {[dict exists $row statistic]} {
            append figure _[dict get $row statistic]
        }
        set kind [expr {[dict get $row stretch] ? "stretch" : "limit"}]
        foreach sense {min max} {
            if {[dict exists $row $sense]} {
                dict set result $figure [list $sense [dict get $row $sense] $kind]
            }
        }
    }
    dict for {name target} $::nakprim::spec::stability {
        lassign [split [dict get $target figure] .] bench figure
        if {$bench ne $study} {
            continue
        }
        foreach sense {min max} {
            if {[dict exists $target $sense]} {
                dict lappend result $figure $sense [dict get $target $sense] target
            }
        }
    }
    return $result
}

# Rows of a limits file on one bench, as a flat list of name, row and figure
proc ::nakprim::crossings::bench_rows {limits bench} {
    set path [file join $::nakprim::sizing::root $limits]
    set result {}
    dict for {name row} [::nakprim::spec::limit_rows [::nakprim::spec::read_limits $path]] {
        lassign [split [dict get $row figure] .] row_bench figure
        if {$row_bench eq $bench} {
            lappend result $name $row $figure
        }
    }
    return $result
}

# Words for a value against the bounds of its figure, empty when it holds them all
proc ::nakprim::crossings::verdict {value bounds} {
    if {![string is double -strict $value]} {
        if {$value eq "none"} {
            return ""
        }
        return "no value"
    }
    set words {}
    foreach {sense bound kind} $bounds {
        if {($sense eq "min" && $value < $bound) || ($sense eq "max" && $value > $bound)} {
            lappend words [dict get {limit "limit missed" stretch "stretch missed" target "under target"} $kind]
        }
    }
    join $words ", "
}

# Least and greatest of a figure over the points, each with its first point
# Points whose value is not a number are passed over. Returns {} when none is.
proc ::nakprim::crossings::extremes {results figure} {
    set least ""
    set greatest ""
    dict for {key figures} $results {
        set value [dict get $figures $figure]
        if {![string is double -strict $value]} {
            continue
        }
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $key]
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value $key]
        }
    }
    if {$least eq ""} {
        return {}
    }
    list $least $greatest
}

proc ::nakprim::crossings::show {value} {
    if {[string is double -strict $value]} {
        return [::nakprim::sizing::format_value $value 4]
    }
    return $value
}

# Markdown section of one study
proc ::nakprim::crossings::section {study results} {
    variable studies
    set spec [dict get $studies $study]
    set bounds [bounds $study]
    set figures [dict keys [dict get $results [lindex [dict keys $results] 0]]]

    set text "## [dict get $spec title]\n\n"
    set header [concat point $figures]
    set rows {}
    set misses {}
    dict for {key values} $results {
        set row [list [describe $key]]
        foreach figure $figures {
            set value [dict get $values $figure]
            set words [expr {[dict exists $bounds $figure] ? [verdict $value [dict get $bounds $figure]] : ""}]
            if {$words ne ""} {
                lappend misses "$figure [show $value] at [describe $key] ($words)"
                lappend row "**[show $value]** ($words)"
            } else {
                lappend row [show $value]
            }
        }
        lappend rows $row
    }
    append text [::nakprim::sizing::table $header $rows] \n

    set rows {}
    foreach figure $figures {
        set pair [extremes $results $figure]
        if {![llength $pair]} {
            lappend rows [list $figure - - - -]
            continue
        }
        lassign $pair least greatest
        lappend rows [list $figure [show [lindex $least 0]] [describe [lindex $least 1]] \
            [show [lindex $greatest 0]] [describe [lindex $greatest 1]]]
    }
    append text [::nakprim::sizing::table {figure least "where" greatest "where"} $rows] \n

    if {[llength $misses]} {
        append text "Figures that miss a bound:\n\n"
        foreach miss $misses {
            append text "- $miss\n"
        }
    } else {
        append text "Every figure holds its bounds.\n"
    }
    return $text
}

# Bounds in words, for the report's opening
proc ::nakprim::crossings::bound_words {} {
    set words {}
    foreach study {ac composite mirror pair_mc} {
        dict for {figure bounds} [bounds $study] {
            foreach {sense bound kind} $bounds {
                lappend words "$figure [expr {$sense eq "min" ? "at least" : "at most"}] $bound ([dict get {limit "limit" stretch "stretch row" target "target"} $kind])"
            }
        }
    }
    join $words ", "
}

proc ::nakprim::crossings::report {results run} {
    variable temperatures
    variable supplies
    set text "Generated by `make crossings` (`tclsh doc/studies/crossings.tcl`) from signoff's runs on the extracted netlists. Do not edit it by hand.\n\n"
    append text "# Crossing runs after extraction\n\n"
    append text "Each bench ran once at every crossing of process, temperature ([join $temperatures { and }] C) and supply ([join $supplies { and }] V). "
    append text "The op-amp also crosses the passive corners, with resistors and capacitors both low or both high. "
    append text "The primitive samples hold no resistor or capacitor, so they run at the five processes alone. "
    append text "The pair runs 40 mismatch samples at each point, with seeds 1 to 40, and its figures are their mean and sigma. "
    append text "A bold figure misses a bound, which is one of: [bound_words].\n\n"
    append text "Run: $run\n\n"
    foreach study {ac composite mirror pair_mc} {
        append text [section $study [dict get $results $study]] \n
    }
    string trimright $text \n
}

# Commit of the run, and whether the tree held changes
proc ::nakprim::crossings::commit {} {
    set root $::nakprim::sizing::root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        error "crossings: no git commit to name the run by"
    }
    set changed [exec git -C $root status --porcelain --untracked-files=no]
    expr {$changed eq "" ? "commit $hash" : "commit $hash with uncommitted changes"}
}

proc ::nakprim::crossings::simulate {study out workers} {
    variable studies
    variable temperatures
    variable supplies
    set spec [dict get $studies $study]
    set command [list signoff sim [dict get $spec config] $study -j $workers --out $out \
        --corner [join [corners $study] ,] --at temp=[join $temperatures ,] --at vdd=[join $supplies ,]]
    # A study without samples asks for none, since the op-amp's configuration holds a
    # sampled design row that signoff would otherwise run at every crossing.
    lappend command --samples [expr {[dict exists $spec samples] ? [dict get $spec samples] : 0}]
    run_sim "crossings: $study" $command $out
}

# Runner of ngspice decks, each run.sp in a folder of its own, with signoff's
# .spiceinit where a job names its folder. stderr goes to run.err, since ngspice's
# warnings interleaved with the printed figures garble lines of run.log.
proc ::nakprim::crossings::run_jobs {what jobs workers} {
    variable ended
    set script {
        cd "$1" || exit 1
        if [ -n "$2" ]; then export SPICE_USERINIT_DIR="$2"; else unset SPICE_USERINIT_DIR; fi
        exec ngspice -b run.sp > run.log 2> run.err
    }
    set queue [dict keys $jobs]
    set running [dict create]
    set failures {}
    set done 0
    while {[dict size $running] || ([llength $queue] && ![llength $failures])} {
        while {[llength $queue] && ![llength $failures] && [dict size $running] < $workers} {
            set queue [lassign $queue name]
            lassign [dict get $jobs $name] folder init
            set channel [open |[list sh -c $script sh $folder $init] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list set ::nakprim::crossings::ended $channel]
            dict set running $channel $name
        }
        vwait ::nakprim::crossings::ended
        set channel $ended
        if {![dict exists $running $channel]} {
            continue
        }
        read $channel
        if {![eof $channel]} {
            continue
        }
        fileevent $channel readable {}
        fconfigure $channel -blocking 1
        set name [dict get $running $channel]
        dict unset running $channel
        if {[catch {close $channel} message]} {
            set folder [lindex [dict get $jobs $name] 0]
            lappend failures "$name: ngspice failed ($message), see [file join $folder run.log] and [file join $folder run.err]"
        }
        incr done
        if {$done % 50 == 0} {
            puts "$what: $done of [dict size $jobs] runs done"
        }
    }
    if {[llength $failures]} {
        error "$what: [lindex $failures 0]"
    }
}

# signoff sim exits 1 when a row misses, which the table shows, so a run counts
# as whole by its closing line, and each point's log is read again afterwards.
proc ::nakprim::crossings::run_sim {what command out} {
    file delete -force $out
    catch {exec {*}$command 2>@1} output
    regsub {\n?child process exited abnormally$} $output {} output
    set last [lindex [split [string trim $output] \n] end]
    if {![string match "Not a sign-off.*" $last]} {
        error "$what: signoff sim did not finish: $last"
    }
    return [join $command]
}

proc ::nakprim::crossings::main {args} {
    set options [dict create -workers 2 -build build/crossings -report [file join $::here crossings.md]]
    if {[llength $args] % 2} {
        error "usage: tclsh doc/studies/crossings.tcl ?-workers N? ?-build FOLDER? ?-report PATH?"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "usage: tclsh doc/studies/crossings.tcl ?-workers N? ?-build FOLDER? ?-report PATH?"
        }
        dict set options $key $value
    }
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "crossings: -workers must be a whole number of at least 1, not '$workers'"
    }

    set root $::nakprim::sizing::root
    cd $root
    set pex [file join build pex nakprim_opamp.spice]
    if {![file exists $pex]} {
        error "crossings: $pex: no extracted op-amp, run make pex first"
    }
    set run [commit]
    set commands {}
    set results [dict create]
    foreach study {ac composite mirror pair_mc} {
        set out [file join [dict get $options -build] $study]
        lappend commands "`[simulate $study $out $workers]`"
        dict set results $study [collect $study $out]
    }
    set run "$run, `tclsh doc/studies/crossings.tcl -workers $workers`, which ran [join $commands {, }]."

    set handle [open [dict get $options -report] w]
    puts $handle [report $results $run]
    close $handle
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::nakprim::crossings::main {*}$::argv
}
