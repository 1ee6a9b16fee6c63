# Bench decks run by ngspice outside signoff, for the bench tests
# Their own tests are in mirror_bench.test.

if {[info commands ::nakprim::sizing::run_decks] eq ""} {
    source [file join $root blocks opamp sizing.tcl]
}

# A deck with the kit's model section, the netlists and the corner after its title line
proc deck_copy {text section celsius supply netlists {seed ""}} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the deck can't load the kit's models"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no model library at $library"
    }
    set lines [split $text \n]
    set title [string trim [lindex $lines 0]]
    if {$title eq "" || [string match .* $title]} {
        error "the deck has no title line"
    }
    foreach directive {.control .endc .end} {
        if {![regexp -line "^[string map {. \\.} $directive]\\s*$" $text]} {
            error "the deck has no $directive line"
        }
    }

    set head [list $title ".lib $library $section"]
    foreach netlist $netlists {
        if {![file isfile $netlist]} {
            error "no netlist $netlist, see make netlists"
        }
        lappend head ".include [file normalize $netlist]"
    }
    lappend head ".temp $celsius" ".param vdd=$supply"
    if {$seed ne ""} {
        lappend head ".option seed=$seed"
    }
    join [concat $head [lrange $lines 1 end]] \n
}

# Decks run two at a time, each in a run folder of its own
# The .spiceinit sets the same compatibility mode as signoff's, because without it ngspice
# draws other mismatch values for the same seed and the samples can't be compared.
proc run_copies {folder decks} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    dict for {name deck} $decks {
        file mkdir [file join $folder $name]
        write_file [file join $folder $name .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    }
    set results [nakprim::sizing::run_decks $folder $decks 2]

    # run_decks passes warnings, such as a print of a vector that does not exist, so every
    # log is read again here. Note that ngspice may glue a warning to the end of a number,
    # and that figure names such as ratio_error_pct hold the word too. The kit's model
    # check of a negative Eta0, which the nfet_01v8_lvt bin of L = 2 um prints at ff and
    # 85 C, is the one warning let through.
    dict for {name -} $decks {
        set log [read_file [file join $folder $name run.log]]
        set log [regsub -all -line {^Warning: Eta0 = \S+ is negative\.$} $log ""]
        if {[regexp -nocase -line {^(?:.*[^a-z_])?(?:warning|error).*$} $log line]} {
            error "deck $name: [string trim $line]"
        }
    }
    return $results
}

# Named figures of one run, in the order asked
proc figures_of {results run names} {
    if {![dict exists $results $run]} {
        error "there is no run $run"
    }
    set values {}
    foreach name $names {
        if {![dict exists $results $run $name]} {
            error "the $run run printed no figure $name"
        }
        lappend values [dict get $results $run $name]
    }
    return $values
}

# A finite decimal number
# Tcl's string is double takes nan and inf, which ngspice prints for a broken run.
proc is_number {value} {
    regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $value
}

# Within a relative tolerance of the hand figure, or within an absolute floor
proc agrees {value hand relative floor} {
    foreach number [list $value $hand $relative $floor] {
        if {![is_number $number]} {
            error "not a number: '$number'"
        }
    }
    expr {abs($value - $hand) <= max($relative*abs($hand), $floor)}
}
