# Attempts to raise the op-amp's CMRR under mismatch, on the schematic

source [file join [file dirname [file normalize [info script]]] mc.tcl]

namespace eval ::nakprim::attempts {
    variable before doc/studies/cmrr_before.spice
    variable kept blocks/opamp/nakprim_opamp.spice
    variable config signoff/opamp.toml
    variable bench ac

    # Attempts
    # An edit {fingers DEVICE N W L} gives the device N fingers of W x L on the nets
    # of its first finger. An edit {graft REMOVED ADDED} drops the removed devices
    # and puts the kept netlist's lines of the added ones where the first dropped
    # finger stood. An edit {gate DEVICE NET} moves every finger's gate to the net,
    # and {add LINES} puts new device lines before the subcircuit's end.
    variable attempts {
        before {base before edits {}}
        longer_tail {base before edits {{fingers MT 4 14 16}}}
        larger_fold_and_mirror {base before edits {
            {fingers M3L 16 12 10} {fingers M4L 16 12 10} {fingers M7L 2 4 20} {fingers M8L 2 4 20}}}
        replica {base before edits {{graft {MB1L MB1U} {MR MR1L MR1U MR2L MR2U}}}}
        kept {base kept edits {}}
        regulated_tail {base before edits {
            {fingers M1L 12 10 3} {fingers M2L 12 10 3} {gate MT VT}
            {add {
                "XMR_1 R VT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4"
                "XMR1L_1 XR1 INN R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1"
                "XMR1L_2 XR1 INN R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1"
                "XMR1L_3 XR1 INN R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1"
                "XMR1L_4 XR1 INN R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1"
                "XMR1U_1 VT INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR1U_2 VT INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR1U_3 VT INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR1U_4 VT INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR1U_5 VT INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR1U_6 VT INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR1U_7 VT INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR1U_8 VT INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR1U_9 VT INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR1U_10 VT INN XR1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR2L_1 XR2 INP R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1"
                "XMR2L_2 XR2 INP R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1"
                "XMR2L_3 XR2 INP R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1"
                "XMR2L_4 XR2 INP R VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1"
                "XMR2U_1 VT INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR2U_2 VT INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR2U_3 VT INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR2U_4 VT INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR2U_5 VT INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR2U_6 VT INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR2U_7 VT INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR2U_8 VT INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR2U_9 VT INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMR2U_10 VT INP XR2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
                "XMB5L_1 XB5 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6"
                "XMB5L_2 XB5 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6"
                "XMB5U_1 VT VBP XB5 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2"
                "XMB5U_2 VT VBP XB5 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2"
            }}}}
    }

    # Mismatch samples at tt, 27 C, 0.9 V, and at the low-supply points where the
    # replica's headroom is least, for the attempts with a replica and before
    variable samples 40
    variable cmrr_limit 70.0
    variable low_points {{sf -40 0.81} {sf 85 0.81}}
    variable low_attempts {before replica kept regulated_tail}

    # Points of the ac bench, and the sense of each figure's worst
    variable corners {tt ss ff sf fs tt_passive_low tt_passive_high ss_passive_low}
    variable temperatures {-40 27 85}
    variable supplies {0.81 0.9 0.99}
    variable ac_figures {
        dc_gain_db min ugbw_khz min phase_margin_deg min supply_current_ua max
        cmrr_db min psrr_db min noise_1k_nv max gain_margin_db min
    }
    variable ac_words {
        dc_gain_db {"DC gain" dB} ugbw_khz {UGBW kHz} phase_margin_deg {"phase margin" deg}
        supply_current_ua {"supply current" uA} cmrr_db {CMRR dB} psrr_db {PSRR dB}
        noise_1k_nv {"noise at 1 kHz" nV/rtHz} gain_margin_db {"gain margin" dB}
    }

    # Window and follower range at the low supply, in mV where not said
    variable low_supply 0.81
    variable window_corners {tt ss ff sf fs}
    variable window_temperatures {-40 27 85}
    variable window_devices {MT n M1U n M2U n M9U n M10U p}
    # As in the sizing report's rule, the replica halves are left out, since the
    # op-amp keeps its gain when they lose their headroom.
    variable replica_devices {MR n}
    variable centre 550
    variable least_margin 25
    variable range_points {200 810 5}
    variable range_floor 300
    variable range_error 2.0

    # The kept attempt's copies must give signoff's own figures.
    variable agreement 1e-6

}

proc ::nakprim::attempts::usage {} {
    error "usage: tclsh doc/studies/cmrr_attempts.tcl ?-workers W? ?-build FOLDER? ?-report FILE?"
}

proc ::nakprim::attempts::options {arguments} {
    if {[llength $arguments] % 2} {
        usage
    }
    set options [dict create -workers 2 -build build/cmrr_attempts -report doc/studies/cmrr_attempts.md]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            usage
        }
        dict set options $key $value
    }
    dict create workers [::nakprim::mc::count [dict get $options -workers] "-workers W" 1] \
        build [dict get $options -build] report [dict get $options -report]
}

# Netlist edits
proc ::nakprim::attempts::finger_indices {lines device} {
    set result {}
    set index 0
    foreach line $lines {
        if {[regexp "^X${device}_\[0-9\]+\\s" $line]} {
            lappend result $index
        }
        incr index
    }
    return $result
}

proc ::nakprim::attempts::edit {text change kept} {
    set lines [split $text \n]
    switch -- [lindex $change 0] {
        fingers {
            if {[llength $change] != 5} {
                error "attempts: the edit '$change' is not {fingers DEVICE N W L}"
            }
            lassign $change - device count width length
            if {![regexp {^[1-9][0-9]*$} $count]} {
                error "attempts: $device: the finger count '$count' is not a whole number"
            }
            foreach value [list $width $length] {
                if {![regexp {^[0-9]+(\.[0-9]+)?$} $value] || $value <= 0} {
                    error "attempts: $device: the size '$value' is not a length in um"
                }
            }
            set found [finger_indices $lines $device]
            if {![llength $found]} {
                error "attempts: the netlist has no finger of $device"
            }
            set first [lindex $lines [lindex $found 0]]
            if {![regexp {^\S+\s+(\S+\s+\S+\s+\S+\s+\S+\s+\S+)\s+w=\S+\s+l=\S+\s*$} $first - nets]} {
                error "attempts: unparsed line '$first'"
            }
            set added {}
            for {set finger 1} {$finger <= $count} {incr finger} {
                lappend added "X${device}_$finger $nets w=$width l=$length"
            }
        }
        graft {
            if {[llength $change] != 3} {
                error "attempts: the edit '$change' is not {graft REMOVED ADDED}"
            }
            lassign $change - removed grafted
            set found {}
            foreach device $removed {
                set indices [finger_indices $lines $device]
                if {![llength $indices]} {
                    error "attempts: the netlist has no finger of $device"
                }
                lappend found {*}$indices
            }
            set kept_lines [split $kept \n]
            set added {}
            foreach device $grafted {
                set indices [finger_indices $kept_lines $device]
                if {![llength $indices]} {
                    error "attempts: the kept netlist has no finger of $device"
                }
                foreach index $indices {
                    lappend added [lindex $kept_lines $index]
                }
            }
        }
        gate {
            if {[llength $change] != 3} {
                error "attempts: the edit '$change' is not {gate DEVICE NET}"
            }
            lassign $change - device net
            set found [finger_indices $lines $device]
            if {![llength $found]} {
                error "attempts: the netlist has no finger of $device"
            }
            set added {}
            foreach index $found {
                set fields [regexp -all -inline {\S+} [lindex $lines $index]]
                lappend added [join [lreplace $fields 2 2 $net] " "]
            }
        }
        add {
            if {[llength $change] != 2 || ![llength [lindex $change 1]]} {
                error "attempts: the edit '$change' is not {add LINES}"
            }
            set found [lsearch -all -regexp $lines {^\.ends}]
            if {[llength $found] != 1} {
                error "attempts: the netlist has [llength $found] .ends lines, not one"
            }
            set added [concat [lindex $change 1] [list [lindex $lines [lindex $found 0]]]]
        }
        default {
            error "attempts: unknown edit '[lindex $change 0]'"
        }
    }

    set at [tcl::mathfunc::min {*}$found]
    set result {}
    set index 0
    foreach line $lines {
        if {$index == $at} {
            lappend result {*}$added
        }
        if {$index ni $found} {
            lappend result $line
        }
        incr index
    }
    join $result \n
}

# Netlist of an attempt, from the texts of the before and kept netlists
proc ::nakprim::attempts::netlist {name before kept} {
    variable attempts
    if {![dict exists $attempts $name]} {
        error "attempts: unknown attempt '$name'"
    }
    set spec [dict get $attempts $name]
    if {[dict get $spec base] eq "kept"} {
        return $kept
    }
    set text $before
    foreach change [dict get $spec edits] {
        set text [edit $text $change $kept]
    }
    if {[llength [dict get $spec edits]]} {
        set text "* attempt $name, edited from the before netlist by doc/studies/cmrr_attempts.tcl\n$text"
    }
    return $text
}

proc ::nakprim::attempts::change_words {name} {
    variable attempts
    set spec [dict get $attempts $name]
    if {[dict get $spec base] eq "kept"} {
        return "the tree's netlist"
    }
    if {![llength [dict get $spec edits]]} {
        return "the netlist before the mend"
    }
    set words {}
    foreach change [dict get $spec edits] {
        switch -- [lindex $change 0] {
            fingers {
                lassign $change - device count width length
                lappend words "$device as $count of $width/$length"
            }
            graft {
                lappend words "[join [lindex $change 1] { and }] dropped for [join [lindex $change 2] {, }] of the kept netlist"
            }
            gate {
                lappend words "the gate of [lindex $change 1] at [lindex $change 2]"
            }
            add {
                set names [lsort -unique [lmap line [lindex $change 1] {regsub {^X(\w+?)_\d+ .*$} $line {\1}}]]
                lappend words "[join $names {, }] added"
            }
        }
    }
    join $words ", "
}

# Sum of W x L of every transistor finger, in um2
proc ::nakprim::attempts::gate_area {path} {
    set area 0.0
    dict for {name size} [::nakprim::sizing::read_netlist $path] {
        if {[dict get $size type] in {n p}} {
            set area [expr {$area + [dict get $size w]*[dict get $size l]*[dict get $size fingers]}]
        }
    }
    return $area
}

proc ::nakprim::attempts::devices_of {path} {
    variable window_devices
    variable replica_devices
    set sizes [::nakprim::sizing::read_netlist $path]
    set devices $window_devices
    if {[dict exists $sizes MR]} {
        set devices [concat $devices $replica_devices]
    }
    dict for {device type} $devices {
        if {![dict exists $sizes $device]} {
            error "attempts: $path has no $device, whose drain the window reads"
        }
    }
    return $devices
}

# Picks
# The least of a lower bound's values or the greatest of an upper bound's, first
# on a tie. The ac bench prints a gain margin of none for a loop whose phase stays
# above -180 degrees, which bounds nothing and is passed over.
proc ::nakprim::attempts::pick {pairs sense} {
    set numbers {}
    foreach pair $pairs {
        set value [lindex $pair 0]
        if {$value eq "none"} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "attempts: '$value' at [lindex $pair 1] is not a number"
        }
        lappend numbers $pair
    }
    if {![llength $numbers]} {
        return [list none ""]
    }
    ::nakprim::sizing::worst $numbers $sense
}

proc ::nakprim::attempts::count_under {values limit} {
    set count 0
    foreach value $values {
        if {$value < $limit} {
            incr count
        }
    }
    return $count
}

# Window
# A sweep is a list of {mV inside}. Returns the edges in mV of the run of inside
# points around the centre, or {} when the centre itself is outside.
proc ::nakprim::attempts::window_edges {sweep} {
    variable centre
    set points [lmap point $sweep {list [lindex $point 0] [expr {[lindex $point 1] ? 1 : 0}]}]
    set middle [lsearch -exact -index 0 $points $centre]
    if {$middle < 0} {
        error "attempts: the window sweep has no point at $centre mV"
    }
    if {![lindex $points $middle 1]} {
        return {}
    }
    ::nakprim::sizing::window $points 1 $centre
}

proc ::nakprim::attempts::window_margin {edges} {
    variable centre
    if {![llength $edges]} {
        return none
    }
    lassign $edges low high
    expr {min($centre - $low, $high - $centre)}
}

proc ::nakprim::attempts::window_verdict {margin} {
    variable least_margin
    expr {$margin ne "none" && $margin >= $least_margin ? "holds" : "miss"}
}

# Follower range
# A sweep is a list of {input error}, both in mV. The low edge is the lowest input
# from which every error up to the top of the sweep is within the bound, or none
# when the top point itself misses it.
proc ::nakprim::attempts::range_edge {sweep} {
    variable range_error
    set edge none
    foreach point [lreverse [lsort -integer -index 0 $sweep]] {
        if {abs([lindex $point 1]) > $range_error} {
            break
        }
        set edge [lindex $point 0]
    }
    return $edge
}

# Error of the greatest magnitude from the floor up, as {error input}
proc ::nakprim::attempts::range_worst {sweep} {
    variable range_floor
    set worst ""
    foreach point [lsort -integer -index 0 $sweep] {
        lassign $point input error
        if {$input < $range_floor} {
            continue
        }
        if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
            set worst [list $error $input]
        }
    }
    if {$worst eq ""} {
        error "attempts: the range sweep has no point from $range_floor mV up"
    }
    return $worst
}

proc ::nakprim::attempts::range_verdict {error} {
    variable range_error
    expr {abs($error) > $range_error ? "miss" : "holds"}
}

proc ::nakprim::attempts::range_inputs {} {
    variable range_points
    lassign $range_points low high step
    set inputs {}
    for {set millivolts $low} {$millivolts <= $high} {incr millivolts $step} {
        lappend inputs $millivolts
    }
    return $inputs
}

# Decks
# The sample deck is signoff's own, with the seed set and the follower's offset
# printed after its first operating point.
proc ::nakprim::attempts::sample_deck {template seed} {
    set count [regsub -all -line {^\s*\.option\s+seed\s*=\s*[0-9]+\s*$} $template ".option seed=$seed" text]
    if {$count != 1} {
        error "attempts: the sample deck has $count .option seed lines, where one is expected"
    }
    if {![regexp -line {^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} $text]} {
        error "attempts: the sample deck does not set MC_MM_SWITCH=1"
    }
    set lines {}
    set op 0
    foreach line [split $text \n] {
        lappend lines $line
        if {!$op && [string trim $line] eq "op"} {
            set op 1
            lappend lines "let offset_mv = (v(out) - v(inp))*1e3" "print offset_mv"
        }
    }
    if {!$op} {
        error "attempts: the sample deck has no op line"
    }
    join $lines \n
}

proc ::nakprim::attempts::window_deck {netlist devices section celsius} {
    variable low_supply
    set saved $::nakprim::sizing::window_devices
    set ::nakprim::sizing::window_devices $devices
    set failed [catch {::nakprim::sizing::window_deck $netlist $section $celsius $low_supply} deck]
    set ::nakprim::sizing::window_devices $saved
    if {$failed} {
        error $deck
    }
    return $deck
}

proc ::nakprim::attempts::window_figures {devices} {
    set names {}
    foreach millivolts [::nakprim::sizing::window_points] {
        lappend names gain_$millivolts
        foreach device [dict keys $devices] {
            lappend names [string tolower $device]_$millivolts
        }
    }
    return $names
}

proc ::nakprim::attempts::range_deck {netlist section celsius} {
    variable low_supply
    variable range_points
    lassign $range_points low high step
    set deck [::nakprim::sizing::opamp_prelude $netlist $section $celsius $low_supply]
    append deck "\n.control\nset num_threads=1\n"
    append deck [format "dc vinp %g %g %g\n" [expr {$low/1000.0}] [expr {$high/1000.0}] [expr {$step/1000.0}]]
    append deck "let error_mv = (v(out) - v(inp))*1e3\nlet input_mv = v(inp)*1e3\n"
    set index 0
    foreach millivolts [range_inputs] {
        append deck "let input_$millivolts = input_mv\[$index\]\nprint input_$millivolts\n"
        append deck "let error_$millivolts = error_mv\[$index\]\nprint error_$millivolts\n"
        incr index
    }
    append deck ".endc\n.end\n"
}

proc ::nakprim::attempts::range_figures {} {
    set names {}
    foreach millivolts [range_inputs] {
        lappend names input_$millivolts error_$millivolts
    }
    return $names
}

# Runner
# Each job is a folder that holds run.sp. ngspice runs there with its output in
# run.log, with signoff's .spiceinit where an init folder is given and with none
# otherwise. After a failure no more jobs start, the running ones finish, and the
# first failure is raised.
proc ::nakprim::attempts::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc ::nakprim::attempts::read_log {folder figures {none {}}} {
    if {[catch {::nakprim::crossings::read_run [file join $folder run.log] $figures {} $none} result]} {
        regsub {^crossings: } $result {} result
        error "attempts: $result"
    }
    return $result
}

proc ::nakprim::attempts::agrees {value reference} {
    variable agreement
    if {$value eq "none" || $reference eq "none"} {
        return [expr {$value eq $reference}]
    }
    expr {abs($value - $reference) <= $agreement*max(abs($reference), 1e-12)}
}

# signoff's runs
proc ::nakprim::attempts::point_grid {} {
    variable corners
    variable temperatures
    variable supplies
    set points {}
    foreach corner $corners {
        foreach celsius $temperatures {
            foreach volts $supplies {
                lappend points [::nakprim::crossings::point $corner $celsius $volts]
            }
        }
    }
    return $points
}

# Folders of the points and of the samples of signoff's run
# A run of the full grid must hold every one of its 72 points.
proc ::nakprim::attempts::signoff_folders {out {full 1}} {
    variable bench
    variable samples
    set found [::nakprim::crossings::folders $out $bench 1]
    set points [dict create]
    set sampled [dict create]
    dict for {key runs} $found {
        if {[llength $key] == 1} {
            dict for {sample folder} $runs {
                if {$key ne "tt" || $sample < 1} {
                    error "attempts: $folder is no sample of tt"
                }
                dict set sampled $sample $folder
            }
            continue
        }
        if {$full && $key ni [point_grid]} {
            error "attempts: $out: a run at [::nakprim::crossings::describe $key], off the grid"
        }
        if {[dict keys $runs] ne {0}} {
            error "attempts: $out: [::nakprim::crossings::describe $key] has sample runs"
        }
        dict set points $key [dict get $runs 0]
    }
    foreach key [expr {$full ? [point_grid] : {}}] {
        if {![dict exists $points $key]} {
            error "attempts: $out: no run at [::nakprim::crossings::describe $key]"
        }
    }
    list $points $sampled
}

proc ::nakprim::attempts::init_folder {out} {
    set init [file normalize [file join $out spice]]
    if {![file exists [file join $init .spiceinit]]} {
        error "attempts: signoff sim left no [file join $init .spiceinit]"
    }
    return $init
}

# Report
proc ::nakprim::attempts::volts {millivolts} {
    if {$millivolts eq "none"} {
        return none
    }
    format %.3f [expr {$millivolts/1000.0}]
}

proc ::nakprim::attempts::place {key} {
    lassign $key corner celsius volts
    return "$corner, $celsius C, $volts V"
}

proc ::nakprim::attempts::report {results run} {
    variable attempts
    variable low_points
    variable low_attempts
    variable samples
    variable cmrr_limit
    variable ac_figures
    variable ac_words
    variable least_margin
    variable range_error
    variable range_floor
    variable window_corners
    variable window_temperatures
    variable low_supply

    set text "Generated by `tclsh doc/studies/cmrr_attempts.tcl` from ngspice runs of the op-amp's schematic. Do not edit it by hand. $run\n\n"
    append text "# Attempts to raise the CMRR under mismatch\n\n"
    append text "Each attempt below is an edit of the op-amp's netlist before the CMRR mend of 2fd7ed9, kept as `doc/studies/cmrr_before.spice`, and `kept` is the tree's netlist. "
    append text "Every figure is taken on the schematic.\n\n"

    # Attempts and gate area
    append text "## Attempts\n\n"
    set rows {}
    set base [dict get $results before area]
    foreach name [dict keys $attempts] {
        set area [dict get $results $name area]
        lappend rows [list `$name` [dict get $results $name words] [format %.1f $area] [format %+.1f [expr {$area - $base}]]]
    }
    append text [::nakprim::sizing::table {attempt change "gate area (um2)" "against before (um2)"} $rows]
    append text "\nThe gate area is the sum of W x L over every transistor finger.\n\n"

    # Mismatch
    append text "## CMRR under mismatch\n\n"
    append text "Samples 1 to $samples ran the ac bench at tt, 27 C, 0.9 V with the kit's mismatch on, sample K with `.option seed=K`. "
    append text "The CMRR is -db(v(out)) at 10 Hz with one source at INP and in series with INN. "
    append text "The offset is V(OUT) - V(INP) of the same follower at its operating point.\n\n"
    set rows {}
    foreach name [dict keys $attempts] {
        set mismatch [dict get $results $name mismatch]
        lassign [dict get $mismatch least] least sample
        lappend rows [list `$name` [format %.2f $least] $sample [format %.2f [dict get $mismatch mean]] \
            [dict get $mismatch under] [format %.3f [dict get $mismatch sigma]]]
    }
    append text [::nakprim::sizing::table [list attempt "least CMRR (dB)" sample "mean CMRR (dB)" \
        "samples under [format %g $cmrr_limit] dB" "offset sigma (mV)"] $rows]
    append text \n

    append text "The same samples ran at the low-supply points where VBP or the replica tail's gate comes nearest the tail node, for the netlist before the mend and the attempts with a replica.\n\n"
    set rows {}
    foreach name [dict keys $attempts] {
        if {$name ni $low_attempts} {
            continue
        }
        foreach point $low_points {
            lassign $point corner celsius volts
            set low [dict get $results $name low $point]
            lassign [dict get $low least] least sample
            lappend rows [list `$name` "$corner, $celsius C, $volts V" [format %.2f $least] $sample \
                [format %.2f [dict get $low mean]] [dict get $low under]]
        }
    }
    append text [::nakprim::sizing::table [list attempt point "least CMRR (dB)" sample "mean CMRR (dB)" \
        "samples under [format %g $cmrr_limit] dB"] $rows]
    append text \n

    # Points
    append text "## The ac bench at 72 points\n\n"
    append text "Each attempt ran signoff's 72 decks of the ac bench, at tt, ss, ff, sf, fs, tt_passive_low, tt_passive_high and ss_passive_low, each at -40, 27 and 85 C and 0.81, 0.9 and 0.99 V, with signoff's own .spiceinit. "
    append text "The table gives the worst of each figure and its point, the least for a lower bound and the greatest for an upper one.\n\n"
    set header [list attempt]
    foreach {figure sense} $ac_figures {
        lassign [dict get $ac_words $figure] words unit
        lappend header "$words ($unit)"
    }
    set rows {}
    foreach name [dict keys $attempts] {
        set row [list `$name`]
        foreach {figure sense} $ac_figures {
            lassign [dict get $results $name worst $figure] value key
            lappend row [expr {$value eq "none" ? "none" : "[::nakprim::sizing::format_value $value 4] at [place $key]"}]
        }
        lappend rows $row
    }
    append text [::nakprim::sizing::table $header $rows]
    append text "\n[dict get $results check]\n\n"

    # Window
    append text "## Common-mode window of the follower at $low_supply V\n\n"
    append text "The common mode ran from 0.30 to 0.80 V in 10 mV steps. "
    append text "A point is inside where the loop gain at 1 Hz is at least 80 dB and MT, M1U, M2U, M9U and M10U, with MR where the replica is, keep 4 kT/q across them. "
    append text "As in the sizing report's rule, the replica halves are left out, since the op-amp keeps its gain when they lose their headroom. "
    append text "The margin is the lesser of 0.55 V less the low edge and the high edge less 0.55 V, and it must be at least $least_margin mV.\n\n"
    set rows {}
    foreach name [dict keys $attempts] {
        set window [dict get $results $name window]
        lassign [dict get $window narrowest] margin where
        lappend rows [list `$name` [expr {$margin eq "none" ? "no window" : "$margin mV"}] $where \
            [expr {[dict get $window holds] ? "yes" : "no"}]]
    }
    append text [::nakprim::sizing::table [list attempt "narrowest margin" "where" "$least_margin mV everywhere"] $rows]
    append text "\nEdges in V and margin in mV at each corner and temperature:\n\n"
    set header [list point {*}[lmap name [dict keys $attempts] {string cat `$name`}]]
    set rows {}
    foreach corner $window_corners {
        foreach celsius $window_temperatures {
            set row [list "$corner, $celsius C"]
            foreach name [dict keys $attempts] {
                set entry [dict get $results $name window points [list $corner $celsius]]
                set edges [dict get $entry edges]
                if {![llength $edges]} {
                    lappend row "none, **miss**"
                    continue
                }
                lassign $edges low high
                set cell [format "%.2f to %.2f, %d" [expr {$low/1000.0}] [expr {$high/1000.0}] [dict get $entry margin]]
                if {[window_verdict [dict get $entry margin]] eq "miss"} {
                    append cell " **miss**"
                }
                lappend row $cell
            }
            lappend rows $row
        }
    }
    append text [::nakprim::sizing::table $header $rows]
    append text \n

    # Range
    append text "## Follower range at $low_supply V\n\n"
    append text "INP was swept by DC from 0.20 to 0.81 V in 5 mV steps, with OUT tied to INN and 10 pF on OUT. "
    append text "The low edge is the lowest input from which |V(OUT) - V(INP)| stays within [format %g $range_error] mV up to 0.81 V, and every point must hold from [format %.2f [expr {$range_floor/1000.0}]] V up.\n\n"
    set rows {}
    foreach name [dict keys $attempts] {
        set range [dict get $results $name range]
        lassign [dict get $range highest] edge where
        lassign [dict get $range worst] error at
        lappend rows [list `$name` [volts $edge] $where \
            [format %.3f $error] $at [expr {[dict get $range holds] ? "yes" : "no"}]]
    }
    append text [::nakprim::sizing::table [list attempt "highest low edge (V)" "where" \
        "worst error from [format %.2f [expr {$range_floor/1000.0}]] V (mV)" "where" "held everywhere"] $rows]
    append text "\nLow edge in V and worst error from [format %.2f [expr {$range_floor/1000.0}]] V up in mV at each corner and temperature:\n\n"
    set rows {}
    foreach corner $window_corners {
        foreach celsius $window_temperatures {
            set row [list "$corner, $celsius C"]
            foreach name [dict keys $attempts] {
                set entry [dict get $results $name range points [list $corner $celsius]]
                set edge [dict get $entry edge]
                set cell "[volts $edge], [format %.3f [lindex [dict get $entry worst] 0]]"
                if {[range_verdict [lindex [dict get $entry worst] 0]] eq "miss"} {
                    append cell " **miss**"
                }
                lappend row $cell
            }
            lappend rows $row
        }
    }
    append text [::nakprim::sizing::table $header $rows]
    append text "\n## Findings\n\n[findings $results]\n"
}

proc ::nakprim::attempts::named {names} {
    if {![llength $names]} {
        return "no attempt"
    }
    set names [lmap name $names {string cat `$name`}]
    if {[llength $names] == 1} {
        return [lindex $names 0]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc ::nakprim::attempts::findings {results} {
    variable attempts
    variable cmrr_limit
    variable least_margin
    variable range_floor
    set cmrr {}
    set window {}
    set range {}
    foreach name [dict keys $attempts] {
        if {[dict get $results $name mismatch under] == 0} {
            lappend cmrr $name
        }
        if {[dict get $results $name window holds]} {
            lappend window $name
        }
        if {[dict get $results $name range holds]} {
            lappend range $name
        }
    }
    set text "[string totitle [named $cmrr] 0 0] [verb $cmrr] [format %g $cmrr_limit] dB in every sample at tt, 27 C, 0.9 V. "
    append text "[string totitle [named $window] 0 0] [verb $window] the window's $least_margin mV margin at every point, "
    append text "and [named $range] [verb $range] the follower range from [format %.2f [expr {$range_floor/1000.0}]] V at every point."
}

proc ::nakprim::attempts::verb {names} {
    expr {[llength $names] == 1 ? "holds" : "hold"}
}

# Runs
proc ::nakprim::attempts::main {args} {
    variable attempts
    variable low_points
    variable low_attempts
    variable before
    variable kept
    variable config
    variable bench
    variable samples
    variable cmrr_limit
    variable ac_figures
    variable window_corners
    variable window_temperatures
    variable centre
    variable range_floor

    set options [options $args]
    set workers [dict get $options workers]
    cd $::nakprim::sizing::root
    foreach tool {ngspice signoff} {
        if {[auto_execok $tool] eq ""} {
            error "attempts: $tool is not on PATH"
        }
    }
    set run [::nakprim::crossings::commit]
    set build [dict get $options build]
    file delete -force $build
    file mkdir $build

    # Netlists
    set before_text [::nakprim::read_text $before netlist]
    set kept_text [::nakprim::read_text $kept netlist]
    set results [dict create]
    foreach name [dict keys $attempts] {
        set path [file normalize [write [file join $build netlists $name.spice] [netlist $name $before_text $kept_text]]]
        dict set results $name [dict create path $path area [gate_area $path] devices [devices_of $path] words [change_words $name]]
    }

    # signoff's decks
    set sample_out [file join $build signoff_samples]
    set point_out [file join $build signoff_points]
    set sample_command [::nakprim::crossings::run_sim "attempts: samples" \
        [list signoff sim $config $bench --schematic --corner tt --samples 2 --out $sample_out] $sample_out]
    set point_command [::nakprim::crossings::run_sim "attempts: points" \
        [list signoff sim $config $bench --schematic -j $workers --out $point_out] $point_out]
    set sample_init [init_folder $sample_out]
    set point_init [init_folder $point_out]
    lassign [signoff_folders $sample_out 0] - template_samples
    if {![dict exists $template_samples 1]} {
        error "attempts: $sample_out has no sample 1"
    }
    set template [::nakprim::read_text [file join [dict get $template_samples 1] run.sp] deck]
    ::nakprim::mc::seed [dict get $template_samples 1] 1
    lassign [signoff_folders $point_out] points signoff_samples

    # Sample decks at the low-supply points
    set low_templates [dict create]
    foreach point $low_points {
        lassign $point corner celsius volts
        set out [file join $build signoff_low_${corner}_$celsius]
        ::nakprim::crossings::run_sim "attempts: samples at $corner, $celsius C" \
            [list signoff sim $config $bench --schematic --corner $corner --at temp=$celsius --at vdd=$volts --samples 2 --out $out] $out
        set all [::nakprim::crossings::folders $out $bench 1]
        set key [::nakprim::crossings::point $corner $celsius $volts]
        if {![dict exists $all $key]} {
            error "attempts: $out has no run at [::nakprim::crossings::describe $key]"
        }
        set found [dict get $all $key]
        if {![dict exists $found 1]} {
            error "attempts: $out has no sample 1"
        }
        ::nakprim::mc::seed [dict get $found 1] 1
        dict set low_templates $point [list [::nakprim::read_text [file join [dict get $found 1] run.sp] deck] [init_folder $out]]
    }

    # Jobs
    set jobs [dict create]
    set runs [file normalize [file join $build runs]]
    foreach name [dict keys $attempts] {
        set path [dict get $results $name path]
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set folder [file join $runs $name mismatch sample_$sample]
            write [file join $folder run.sp] [sample_deck $template $sample]
            file copy $path [file join $folder cells.spice]
            dict set jobs "$name mismatch $sample" [list $folder $sample_init]
        }
        dict for {key source} $points {
            set folder [file join $runs $name points [file tail $source]]
            file mkdir $folder
            file copy [file join $source run.sp] [file join $folder run.sp]
            file copy $path [file join $folder cells.spice]
            dict set jobs "$name point $key" [list $folder $point_init]
        }
        if {$name in $low_attempts} {
            dict for {point entry} $low_templates {
                lassign $entry low_template low_init
                for {set sample 1} {$sample <= $samples} {incr sample} {
                    set folder [file join $runs $name low [join $point _] sample_$sample]
                    write [file join $folder run.sp] [sample_deck $low_template $sample]
                    file copy $path [file join $folder cells.spice]
                    dict set jobs "$name low $point $sample" [list $folder $low_init]
                }
            }
        }
        foreach corner $window_corners {
            set section [dict get $::nakprim::sizing::corners $corner]
            foreach celsius $window_temperatures {
                set folder [file join $runs $name window ${corner}_$celsius]
                write [file join $folder run.sp] [window_deck $path [dict get $results $name devices] $section $celsius]
                dict set jobs "$name window $corner $celsius" [list $folder ""]
                set folder [file join $runs $name range ${corner}_$celsius]
                write [file join $folder run.sp] [range_deck $path $section $celsius]
                dict set jobs "$name range $corner $celsius" [list $folder ""]
            }
        }
    }
    puts "attempts: [dict size $jobs] ngspice runs on $workers workers"
    ::nakprim::crossings::run_jobs attempts $jobs $workers

    # Mismatch
    foreach name [dict keys $attempts] {
        set cmrr {}
        set offsets {}
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set figures [read_log [file join $runs $name mismatch sample_$sample] {cmrr_db offset_mv}]
            lappend cmrr [list [dict get $figures cmrr_db] $sample]
            lappend offsets [dict get $figures offset_mv]
            if {$name eq "kept"} {
                if {![dict exists $signoff_samples $sample]} {
                    error "attempts: $point_out has no sample $sample"
                }
                set reference [dict get [read_log [dict get $signoff_samples $sample] {cmrr_db}] cmrr_db]
                if {![agrees [dict get $figures cmrr_db] $reference]} {
                    error "attempts: kept, sample $sample: the copy's CMRR is [dict get $figures cmrr_db] dB against signoff's $reference dB"
                }
            }
        }
        set values [lmap pair $cmrr {lindex $pair 0}]
        dict set results $name mismatch [dict create least [pick $cmrr min] mean [::nakprim::mc::mean $values] \
            under [count_under $values $cmrr_limit] sigma [::nakprim::sizing::sigma $offsets]]
        if {$name ni $low_attempts} {
            continue
        }
        foreach point $low_points {
            set cmrr {}
            for {set sample 1} {$sample <= $samples} {incr sample} {
                set figures [read_log [file join $runs $name low [join $point _] sample_$sample] {cmrr_db}]
                lappend cmrr [list [dict get $figures cmrr_db] $sample]
            }
            set values [lmap pair $cmrr {lindex $pair 0}]
            dict set results $name low $point [dict create least [pick $cmrr min] mean [::nakprim::mc::mean $values] \
                under [count_under $values $cmrr_limit]]
        }
    }

    # Points
    set names [dict keys $ac_figures]
    set none {gain_margin_db {gain_margin: none}}
    foreach name [dict keys $attempts] {
        set pairs [dict create]
        dict for {key source} $points {
            set figures [read_log [file join $runs $name points [file tail $source]] $names $none]
            if {$name eq "kept"} {
                set reference [read_log $source $names $none]
                foreach figure $names {
                    if {![agrees [dict get $figures $figure] [dict get $reference $figure]]} {
                        error "attempts: kept at [place $key]: the copy's $figure is [dict get $figures $figure] against signoff's [dict get $reference $figure]"
                    }
                }
            }
            foreach figure $names {
                dict lappend pairs $figure [list [dict get $figures $figure] $key]
            }
        }
        dict for {figure sense} $ac_figures {
            dict set results $name worst $figure [pick [dict get $pairs $figure] $sense]
        }
    }
    lassign [dict get $results kept worst phase_margin_deg] margin key
    dict set results check "The kept attempt's copies gave signoff's own figures within a part in 10^6 at all 72 points and the same CMRR in all $samples samples, with the least phase margin [format %.2f $margin] deg at [place $key]."

    # Window and range
    foreach name [dict keys $attempts] {
        set devices [dict get $results $name devices]
        set window_points [dict create]
        set window_pairs {}
        set range_points [dict create]
        set edge_pairs {}
        set worst_pairs {}
        foreach corner $window_corners {
            foreach celsius $window_temperatures {
                set where "$corner, $celsius C"
                set figures [read_log [file join $runs $name window ${corner}_$celsius] [window_figures $devices]]
                set sweep {}
                foreach millivolts [::nakprim::sizing::window_points] {
                    set drains [dict create]
                    foreach device [dict keys $devices] {
                        dict set drains $device [dict get $figures [string tolower $device]_$millivolts]
                    }
                    set reasons [::nakprim::sizing::window_reasons [dict get $figures gain_$millivolts] $drains $celsius]
                    lappend sweep [list $millivolts [expr {![llength $reasons]}]]
                }
                set edges [window_edges $sweep]
                set margin [window_margin $edges]
                dict set window_points [list $corner $celsius] [dict create edges $edges margin $margin]
                lappend window_pairs [list [expr {$margin eq "none" ? -1e9 : $margin}] $where]

                set figures [read_log [file join $runs $name range ${corner}_$celsius] [range_figures]]
                set sweep {}
                foreach millivolts [range_inputs] {
                    set input [dict get $figures input_$millivolts]
                    if {abs($input - $millivolts) > 1e-6} {
                        error "attempts: $name range at $where: the sweep's point $millivolts mV reads $input mV"
                    }
                    lappend sweep [list $millivolts [dict get $figures error_$millivolts]]
                }
                set edge [range_edge $sweep]
                set worst [range_worst $sweep]
                dict set range_points [list $corner $celsius] [dict create edge $edge worst $worst]
                lappend edge_pairs [list [expr {$edge eq "none" ? 1e9 : $edge}] $where]
                lappend worst_pairs [list [lindex $worst 0] "[format %.3f [expr {[lindex $worst 1]/1000.0}]] V at $where"]
            }
        }
        lassign [::nakprim::sizing::worst $window_pairs min] margin where
        set margin [expr {$margin == -1e9 ? "none" : $margin}]
        dict set results $name window [dict create points $window_points narrowest [list $margin $where] \
            holds [expr {[window_verdict $margin] eq "holds"}]]
        lassign [::nakprim::sizing::worst $edge_pairs max] edge where
        set edge [expr {$edge == 1e9 ? "none" : $edge}]
        set error ""
        foreach pair $worst_pairs {
            if {$error eq "" || abs([lindex $pair 0]) > abs($error)} {
                lassign $pair error at
            }
        }
        dict set results $name range [dict create points $range_points highest [list $edge $where] \
            worst [list $error $at] holds [expr {[range_verdict $error] eq "holds"}]]
    }

    set count [dict size $jobs]
    set run "Run at $run with `tclsh doc/studies/cmrr_attempts.tcl -workers $workers`, which ran `$sample_command` for the sample deck, `$point_command` for the 72 decks of the ac bench, and $count ngspice runs of its own."
    set report [dict get $options report]
    write $report [report $results $run]
    puts "attempts: wrote $report"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::nakprim::attempts::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
