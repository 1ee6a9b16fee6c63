# Common-mode rejection under mismatch, sample by sample, on the extracted op-amp

source [file join [file dirname [file normalize [info script]]] mc.tcl]

namespace eval ::nakprim::cmrr {
    variable config doc/studies/mc_opamp.toml
    variable bench ac
    variable limit 70.0

    # Devices by their nets, drain and source in either order
    variable roles {
        tail          {nfet ibias {tail vss}}
        replica_tail  {nfet ibias {r vss}}
        lower_1       {nfet inn {x1 tail}}
        lower_2       {nfet inp {x2 tail}}
        upper_1       {nfet inn {xa x1}}
        upper_2       {nfet inp {xb x2}}
        mirror_diode  {nfet md {x7 vss}}
        mirror_output {nfet md {xm vss}}
    }
    variable optional {replica_tail}
    variable parameters {id gm gds gmbs}

    # The copy of each run must give signoff's CMRR again.
    variable agreement 1e-3
}

proc ::nakprim::cmrr::usage {} {
    error "usage: tclsh doc/studies/cmrr_mc.tcl -samples N ?-workers W? ?-corner C? ?-temp T -vdd V? ?-build FOLDER? ?-report FILE?"
}

proc ::nakprim::cmrr::options {arguments} {
    if {[llength $arguments] % 2} {
        usage
    }
    set options [dict create -workers 2 -corner tt -build build/cmrr -report "" \
        -temp [dict get $::nakprim::mc::nominal temp] -vdd [dict get $::nakprim::mc::nominal vdd]]
    foreach {key value} $arguments {
        if {$key ni {-samples -workers -corner -temp -vdd -build -report}} {
            usage
        }
        dict set options $key $value
    }
    if {![dict exists $options -samples]} {
        usage
    }
    set corner [dict get $options -corner]
    if {![regexp {^[A-Za-z]\w*$} $corner]} {
        error "cmrr: -corner C must be a corner's name, not '$corner'"
    }
    foreach key {-temp -vdd} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "cmrr: $key must be a number, not '$value'"
        }
    }
    dict create samples [::nakprim::mc::count [dict get $options -samples] "-samples N" 1] \
        temp [dict get $options -temp] vdd [dict get $options -vdd] \
        workers [::nakprim::mc::count [dict get $options -workers] "-workers W" 1] \
        corner $corner build [dict get $options -build] report [dict get $options -report]
}

# Extracted devices
# A net piece NET__tK or NET__nK belongs to NET. Returns a list of
# {path model drain gate source}, where path is the ngspice name of the
# model instance inside the device's subcircuit.
proc ::nakprim::cmrr::net_of {piece} {
    regsub {__[tn]\d+$} [string tolower $piece] {} net
    return $net
}

proc ::nakprim::cmrr::devices {text} {
    set parts [dict create]
    set instances {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line - name]} {
            set current [string tolower $name]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set current ""
            continue
        }
        if {$current eq "" || ![regexp -nocase {^x} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set model [lindex [lmap field $fields {expr {[string match -nocase sky130_fd_pr__* $field] ? $field : [continue]}}] 0]
        if {$model ne ""} {
            if {[llength $fields] < 6} {
                error "cmrr: line $number: a device line with too few nodes: '$line'"
            }
            lassign $fields instance drain gate source
            dict lappend parts $current [list [string tolower $instance] [string tolower $model] \
                [net_of $drain] [net_of $gate] [net_of $source]]
        } else {
            lappend instances $current [string tolower [lindex $fields 0]] [string tolower [lindex $fields end]]
        }
    }

    # Device parts are instanced once in the top cell, nakprim_opamp.
    set result {}
    dict for {part list} $parts {
        if {$part eq "nakprim_opamp"} {
            set prefix xdut
        } else {
            set prefix ""
            foreach {parent instance child} $instances {
                if {$parent eq "nakprim_opamp" && $child eq $part} {
                    set prefix xdut.$instance
                }
            }
            if {$prefix eq ""} {
                error "cmrr: the device part $part is not instanced in nakprim_opamp"
            }
        }
        foreach device $list {
            lassign $device instance model drain gate source
            set kind [expr {[string match *nfet* $model] ? "nfet" : [string match *pfet* $model] ? "pfet" : "other"}]
            lappend result [list m.$prefix.$instance.m$model $kind $drain $gate $source]
        }
    }
    if {![llength $result]} {
        error "cmrr: the netlist holds no transistor"
    }
    return $result
}

# Devices of each role. A role other than the optional ones must have a device.
proc ::nakprim::cmrr::classify {devices} {
    variable roles
    variable optional
    set result [dict create]
    foreach device $devices {
        lassign $device path kind drain gate source
        dict for {role pattern} $roles {
            lassign $pattern want_kind want_gate ends
            if {$kind eq $want_kind && $gate eq $want_gate && [lsort [list $drain $source]] eq [lsort $ends]} {
                dict lappend result $role $path
            }
        }
    }
    foreach role [dict keys $roles] {
        if {![dict exists $result $role] && $role ni $optional} {
            error "cmrr: no device of the role $role ([dict get $roles $role])"
        }
    }
    return $result
}

# Copy of a sample's deck
# The operating point's device figures are printed after the bench's first op,
# and the tail's share of the common-mode step after its CMRR analysis.
proc ::nakprim::cmrr::deck {text classified} {
    variable parameters
    set probes {}
    dict for {role paths} $classified {
        foreach path $paths {
            foreach parameter $parameters {
                lappend probes "print @$path\[$parameter\]"
            }
        }
    }
    set nodes [list "let tail_cm = mag(v(xdut.tail))" "print tail_cm"]
    if {[dict exists $classified replica_tail]} {
        lappend nodes "let replica_cm = mag(v(xdut.r))" "print replica_cm"
    }

    set lines {}
    set op 0
    set cmrr 0
    foreach line [split $text \n] {
        lappend lines $line
        if {!$op && [string trim $line] eq "op"} {
            set op 1
            lappend lines {*}$probes
        }
        if {!$cmrr && [regexp {^\s*let\s+cmrr_db\s*=} $line]} {
            set cmrr 1
            lappend lines {*}$nodes
        }
    }
    if {!$op} {
        error "cmrr: the deck has no op line"
    }
    if {!$cmrr} {
        error "cmrr: the deck has no let cmrr_db line"
    }
    join $lines \n
}

# Figures of a copy's log
# Every probe of the deck must print one number, and so must cmrr_db and the
# node shares.
proc ::nakprim::cmrr::read_log {text classified} {
    variable parameters
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(@?[\w.]+(?:\[\w+\])?)\s*=\s*(\S+)\s*$} $line - name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set wanted [list cmrr_db tail_cm]
    if {[dict exists $classified replica_tail]} {
        lappend wanted replica_cm
    }
    set result [dict create]
    foreach name $wanted {
        dict set result $name [number $values $name]
    }
    dict for {role paths} $classified {
        foreach parameter $parameters {
            set sum 0.0
            foreach path $paths {
                set sum [expr {$sum + abs([number $values "@$path\[$parameter\]"])}]
            }
            dict set result $role $parameter $sum
        }
    }
    return $result
}

proc ::nakprim::cmrr::number {values name} {
    if {![dict exists $values $name]} {
        error "cmrr: the log prints no $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "cmrr: $name is '$value', not a number"
    }
    return $value
}

# The estimate
# A common-mode step v moves the tail node by a_T v and the tail current by
# g_T a_T v, which splits as the pair's currents I1 and I2. The mirror of gain
# M = I8/I7 returns the first side, so N1 takes g_T a_T v (M I1 - I2)/I_T. The
# differential gain into N1 is g_m, so CMRR = 2 g_m r_T / (a_T e), with
# e = 2 |M I1 - I2| / I_T. A replica tail that sets the fold sources moves
# their share by g_R a_R v / I_R, which takes that much off the tail's share.
# g_m is that of the composite, from its lower and upper devices.
proc ::nakprim::cmrr::composite_gm {lower upper} {
    set gm_lower [dict get $lower gm]
    set gm_upper [dict get $upper gm]
    set load [expr {[dict get $upper gm] + [dict get $upper gmbs] + [dict get $upper gds] + [dict get $lower gds]}]
    set share [expr {($gm_upper - $gm_lower)/$load}]
    expr {$gm_upper - ([dict get $upper gm] + [dict get $upper gmbs] + [dict get $upper gds])*$share}
}

proc ::nakprim::cmrr::estimate {figures} {
    set tail [dict get $figures tail]
    set current [dict get $tail id]
    set resistance [expr {1.0/[dict get $tail gds]}]
    set share [dict get $figures tail_cm]
    set i1 [dict get $figures lower_1 id]
    set i2 [dict get $figures lower_2 id]
    set gain [expr {[dict get $figures mirror_output id]/[dict get $figures mirror_diode id]}]
    set imbalance [expr {2*abs($gain*$i1 - $i2)/$current}]
    set gm [expr {([composite_gm [dict get $figures lower_1] [dict get $figures upper_1]] \
        + [composite_gm [dict get $figures lower_2] [dict get $figures upper_2]])/2}]

    set step [expr {$share/($resistance*$current)}]
    set tracked 0.0
    if {[dict exists $figures replica_tail]} {
        set replica [dict get $figures replica_tail]
        set tracked [expr {[dict get $replica gds]*[dict get $figures replica_cm]/[dict get $replica id]}]
    }
    set net [expr {abs($step - $tracked)}]
    if {$imbalance <= 0 || $net <= 1e-9*$step} {
        error "cmrr: the estimate has no common-mode error to divide by"
    }
    set ratio [expr {$gm/($current*$net*$imbalance/2)}]
    dict create current $current resistance $resistance gm $gm imbalance $imbalance share $share \
        mirror $gain tracked $tracked estimate_db [expr {20*log10($ratio)}] simulated_db [dict get $figures cmrr_db]
}

# Least and greatest of {value sample} pairs
proc ::nakprim::cmrr::extremes {pairs} {
    if {![llength $pairs]} {
        error "cmrr: no sample to pick from"
    }
    set least [lindex $pairs 0]
    set greatest [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 0] < [lindex $least 0]} {
            set least $pair
        }
        if {[lindex $pair 0] > [lindex $greatest 0]} {
            set greatest $pair
        }
    }
    list $least $greatest
}

# Verdict of one sample against the design row's limit
proc ::nakprim::cmrr::verdict {value} {
    variable limit
    expr {$value < $limit ? "miss" : "holds"}
}

# Report
proc ::nakprim::cmrr::report {results run} {
    variable limit
    set text "# Common-mode rejection under mismatch, sample by sample\n\n"
    append text "Generated by `tclsh doc/studies/cmrr_mc.tcl` from the ac bench on the extracted op-amp. Do not edit it by hand. $run\n\n"
    append text "Each sample's operating point is read from a copy of signoff's own deck for that sample, with the device figures printed after its first op. "
    append text "The estimate is 2 g_m r_T / (a_T e), with a replica tail's share taken off the tail's where there is one. "
    append text "The CMRR column is that of the copy, which equals signoff's figure for the sample.\n\n"
    append text "| sample | I_T (nA) | r_T (MOhm) | g_m (uS) | mirror I8/I7 | e (%) | a_T | replica share (1/V) | estimate (dB) | CMRR (dB) | estimate - CMRR (dB) | $limit dB |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set simulated {}
    set differences {}
    set misses 0
    dict for {sample row} $results {
        set difference [expr {[dict get $row estimate_db] - [dict get $row simulated_db]}]
        append text [format "| %d | %.1f | %.1f | %.3f | %.4f | %.3f | %.3f | %.4f | %.1f | %.2f | %+.1f | %s |\n" \
            $sample [expr {[dict get $row current]*1e9}] [expr {[dict get $row resistance]/1e6}] \
            [expr {[dict get $row gm]*1e6}] [dict get $row mirror] [expr {[dict get $row imbalance]*100}] \
            [dict get $row share] [dict get $row tracked] [dict get $row estimate_db] [dict get $row simulated_db] \
            $difference [verdict [dict get $row simulated_db]]]
        lappend simulated [list [dict get $row simulated_db] $sample]
        lappend differences [list $difference $sample]
        if {[verdict [dict get $row simulated_db]] eq "miss"} {
            incr misses
        }
    }
    lassign [extremes $simulated] least greatest
    lassign [extremes $differences] low high
    set values [lmap pair $simulated {lindex $pair 0}]
    append text "\n| figure | value |\n|---|---|\n"
    append text [format "| samples | %d |\n" [dict size $results]]
    append text [format "| mean CMRR | %.2f dB |\n" [::nakprim::mc::mean $values]]
    append text [format "| least CMRR | %.2f dB, sample %d |\n" {*}$least]
    append text [format "| greatest CMRR | %.2f dB, sample %d |\n" {*}$greatest]
    append text [format "| samples under %s dB | %d |\n" $limit $misses]
    append text [format "| estimate - CMRR | %+.1f dB (sample %d) to %+.1f dB (sample %d) |\n" {*}$low {*}$high]
    return $text
}

# Runs
proc ::nakprim::cmrr::main {args} {
    variable config
    variable bench
    variable agreement
    set options [options $args]
    set build [dict get $options build]
    set out [file join $build runs]
    set samples [dict get $options samples]
    set corner [dict get $options corner]
    set temp [dict get $options temp]
    set vdd [dict get $options vdd]

    file delete -force $build
    file mkdir $build
    ::nakprim::crossings::run_sim "cmrr: $bench" [list signoff sim $config $bench --corner $corner \
        --at temp=$temp --at vdd=$vdd --samples $samples -j [dict get $options workers] --out $out] $out
    set runs [::nakprim::mc::samples $out $bench {cmrr_db} $samples $corner $temp $vdd]

    # Copies, one folder and one ngspice thread each
    # signoff's own .spiceinit must be read, since its compatibility mode moves the
    # operating point of the extracted op-amp.
    set init [file normalize [file join $out spice]]
    if {![file exists [file join $init .spiceinit]]} {
        error "cmrr: signoff sim left no [file join $init .spiceinit]"
    }
    set folders [dict get [::nakprim::crossings::folders $out $bench 1] [::nakprim::crossings::point $corner $temp $vdd]]
    set jobs [dict create]
    set roles [dict create]
    dict for {sample folder} $folders {
        if {$sample < 1} {
            continue
        }
        set classified [classify [devices [::nakprim::read_text [file join $folder cells.spice] netlist]]]
        set copy [file join $build copies sample_$sample]
        file mkdir $copy
        file copy -force [file join $folder cells.spice] [file join $copy cells.spice]
        set handle [open [file join $copy run.sp] w]
        puts $handle [deck [::nakprim::read_text [file join $folder run.sp] deck] $classified]
        close $handle
        dict set jobs $sample [list $copy $init]
        dict set roles $sample $classified
    }
    ::nakprim::crossings::run_jobs cmrr $jobs [dict get $options workers]

    set results [dict create]
    dict for {sample job} $jobs {
        set copy [lindex $job 0]
        set figures [read_log [::nakprim::read_text [file join $copy run.log] log] [dict get $roles $sample]]
        set signoff [dict get $runs $sample cmrr_db]
        if {abs([dict get $figures cmrr_db] - $signoff) > $agreement} {
            error "cmrr: sample $sample: the copy gives [dict get $figures cmrr_db] dB against signoff's $signoff dB"
        }
        dict set results $sample [estimate $figures]
    }
    set results [dict create {*}[lsort -integer -stride 2 -index 0 $results]]

    set run "Run: `tclsh doc/studies/cmrr_mc.tcl -samples $samples -corner $corner -temp $temp -vdd $vdd` at [::nakprim::crossings::commit], [string trim [exec signoff --version]]."
    set text [report $results $run]
    set path [expr {[dict get $options report] ne "" ? [dict get $options report] : [file join $build cmrr_samples.md]}]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    puts "cmrr: wrote $path"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::nakprim::cmrr::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
