# Composite bench against a finite-difference hand check
source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases]

proc device_lines {text} {
    lmap line [split [string trim $text] \n] {
        expr {[string match "\\**" $line] ? [continue] : $line}
    }
}

# Hand deck, one thread, in a run folder of its own
proc run_hand_deck {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the deck can't load the kit's models"
    }
    set run [file join $::scratch hand]
    file mkdir $run
    foreach name {composite_hand.sp composite_nfet_hand.spice composite_pfet_hand.spice} {
        file copy -force [file join $::cases $name] $run
    }
    write_file [file join $run .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    set here [pwd]
    cd $run
    try {
        set failed [catch {exec ngspice -b composite_hand.sp 2>@1} log]
    } finally {
        cd $here
    }
    if {$failed} {
        error "ngspice failed: [string range $log end-2000 end]"
    }

    # Batch ngspice exits with 0 after a failed command, so every error line fails the run.
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported: $line"
        }
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $log] {
        if {![is_number $value]} {
            error "unparsed figure line: $name = $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# The bench itself, on the schematic at tt
proc run_bench {} {
    set here [pwd]
    cd $::root
    try {
        set failed [catch {exec signoff sim signoff/primitives.toml composite --schematic --corner tt 2>@1} log]
    } finally {
        cd $here
    }
    if {$failed || ![regexp -line {^composite tt: (.*)$} $log - line]} {
        error "bench run failed: [string range $log end-2000 end]"
    }
    set figures [dict create]
    foreach item [split $line ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $item - name value] || ![is_number $value]} {
            error "unparsed bench figure '$item'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figure {run name} {
    upvar #0 ${run}_failed failed ${run}_figures figures
    if {$failed} {
        error "$run run failed: $figures"
    }
    if {![dict exists $figures $name]} {
        error "the $run run printed no figure $name"
    }
    dict get $figures $name
}

foreach cell {composite_nfet composite_pfet} {
    test hand-copy-$cell "the hand netlist of $cell has the sample's devices" -body {
        set generated [nakprim::netlist [nakprim::read_cell [file join $root cells $cell.tcl]] cells/$cell.tcl]
        set built [file join $root build netlist $cell.spice]
        list [expr {[device_lines [read_file [file join $cases ${cell}_hand.spice]]] eq [device_lines $generated]}] \
            [expr {[file exists $built] && [read_file $built] eq $generated}]
    } -result {1 1}
}

set hand_failed [catch {run_hand_deck} hand_figures]
set bench_failed [catch {run_bench} bench_figures]

test hand-currents "the hand deck finds 100 nA and 200 nA within 1 %" -body {
    list [expr {abs([figure hand n_id_na] - 100) < 1}] [expr {abs([figure hand p_id_na] - 200) < 2}]
} -result {1 1}

# A factor of 2 in g_m or g_ds is 6 dB, so 0.5 dB catches it.
foreach name {n_gain_db p_gain_db} {
    test bench-$name "the bench's $name agrees with finite differences within 0.5 dB" -body {
        set bench [figure bench $name]
        set hand [figure hand $name]
        expr {abs($bench - $hand) < 0.5 ? "agree" : "bench $bench dB, hand $hand dB"}
    } -result agree
}

file delete -force $scratch
cleanupTests
