# Simulation runs, studies and the report of the sizing

namespace eval ::nakprim::sizing {
    # Corners of the specification as sections of the kit's model library
    variable corners {
        tt tt ss ss ff ff sf sf fs fs
        tt_passive_low ll tt_passive_high hh
    }
    variable running 0
    variable outputs [dict create]

    # Devices whose drain voltage moves with the common mode
    # The replica halves MR1 and MR2 are left out. When they lose their headroom the
    # op-amp keeps its gain, and only the replica's tracking of the tail is lost, which
    # the headroom table shows.
    variable window_devices {MT n MR n M1U n M2U n M9U n M10U p}
}

proc ::nakprim::sizing::library {} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $kit sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $path]} {
        error "sizing: $path: no model library"
    }
    return $path
}

proc ::nakprim::sizing::model {type} {
    variable models
    dict get $models $type
}

# Runner
# Each deck runs in a folder of its own, which is also its working folder, so that files
# that ngspice writes beside it (bsim4v5.out) stay there. Up to a fixed number run at a
# time. Any ngspice error, failed measure or missing figure stops the sizing.
proc ::nakprim::sizing::run_decks {folder jobs workers} {
    variable running
    variable outputs
    set outputs [dict create]
    set queue {}
    dict for {name deck} $jobs {
        set directory [file join $folder $name]
        file mkdir $directory
        set handle [open [file join $directory deck.sp] w]
        puts -nonewline $handle $deck
        close $handle
        lappend queue $name
    }

    set running 0
    while {[llength $queue] || $running} {
        if {$running < $workers && [llength $queue]} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set directory [file join $folder $name]
            set command [list sh -c {cd "$1" && exec ngspice -b deck.sp} sh $directory]
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::nakprim::sizing::collect $channel $name $directory]
            incr running
            continue
        }
        vwait ::nakprim::sizing::running
    }

    set result [dict create]
    dict for {name text} $outputs {
        if {[string match "failed:*" $text]} {
            error "sizing: deck $name [string range $text 7 end]; see [file join $folder $name run.log]"
        }
        dict set result $name [figures $text]
    }
    return $result
}

proc ::nakprim::sizing::collect {channel name directory} {
    variable running
    variable outputs
    variable buffer
    append buffer($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set text $buffer($name)
    unset buffer($name)
    set handle [open [file join $directory run.log] w]
    puts -nonewline $handle $text
    close $handle

    set problems [regexp -all -inline -line {^.*(?:Error|failed!).*$} $text]
    if {$status} {
        dict set outputs $name "failed: ngspice exited with an error"
    } elseif {[llength $problems]} {
        dict set outputs $name "failed: [lindex $problems 0]"
    } else {
        dict set outputs $name $text
    }
    incr running -1
}

proc ::nakprim::sizing::need {figures name keys} {
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "sizing: deck $name printed no $key"
        }
    }
}

# Deck header
proc ::nakprim::sizing::header {title section celsius {seed ""}} {
    set text "$title\n.lib [library] $section\n.temp $celsius\n"
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    return $text
}

# Fingers of one part, named prefix_1 to prefix_N
proc ::nakprim::sizing::finger_lines {prefix drain gate source bulk type part count} {
    set model [model $type]
    set lines ""
    for {set index 1} {$index <= $count} {incr index} {
        append lines "${prefix}_$index $drain $gate $source $bulk $model w=[dict get $part w] l=[dict get $part l]\n"
    }
    return $lines
}

proc ::nakprim::sizing::probe {instance type quantity} {
    return "@m.${instance}.m[model $type]\[$quantity\]"
}

# Reference sweep of one device type, for n and the current per square
# n comes from the slope at 1 nA per square, the current per square from the point
# where g_m n U_T / I_D falls to 0.618, which is an inversion coefficient of one.
proc ::nakprim::sizing::reference_deck {type} {
    variable temperature
    set weak_current [expr {4*1e-9}]
    set deck [header "reference sweep of the $type device" tt $temperature]
    if {$type eq "n"} {
        append deck "vdrain d 0 dc 0.45\nvgate g 0 dc 0\nxd d g 0 0 [model n] w=4 l=1\n"
    } else {
        append deck "vsupply vdd 0 dc 0.9\nvdrain vdd d dc 0.45\nvgate vdd g dc 0\nxd d g vdd vdd [model p] w=4 l=1\n"
    }
    append deck [string map [list @weak $weak_current] {
.control
set num_threads=1
dc vgate 0.05 0.9 1m
let current = -i(vdrain)
let slope = deriv(ln(current))
meas dc weak_slope find slope when current=@weak
let ratio = slope/weak_slope
meas dc specific_current find current when ratio=0.618 fall=1
.endc
.end
}]
}

# Type, current, first device and all sizes of a group
proc ::nakprim::sizing::group_facts {group} {
    variable groups
    set spec [dict get $groups $group]
    list [dict get $spec type] [dict get $spec current] [lindex [dict get $spec devices] 0] [sizes]
}

# One part alone at its current and a fixed drain voltage
# kind is composite, lower, upper or single.
proc ::nakprim::sizing::part_deck {group kind} {
    variable temperature
    variable drain_test
    lassign [group_facts $group] type current first sizes

    set deck [header "$group $kind alone" tt $temperature]
    if {$type eq "n"} {
        append deck "vdrain d 0 dc $drain_test\nvgate g 0 dc 0 ac 0\n"
        set rail 0
        set bulk 0
    } else {
        append deck "vsupply vdd 0 dc 0.9\nvdrain vdd d dc $drain_test\nvgate vdd g dc 0 ac 0\n"
        set rail vdd
        set bulk vdd
    }

    set probes {}
    switch -- $kind {
        composite {
            set lower [dict get $sizes ${first}L]
            set upper [dict get $sizes ${first}U]
            append deck [finger_lines xl x g $rail $bulk $type $lower [dict get $lower fingers]]
            append deck [finger_lines xu d g x $bulk $type $upper [dict get $upper fingers]]
            lappend probes lower xl_1 [dict get $lower fingers] upper xu_1 [dict get $upper fingers]
        }
        single - lower - upper {
            if {$kind eq "single"} {
                set part [dict get $sizes $first]
            } else {
                set part [dict get $sizes ${first}[string toupper [string index $kind 0]]]
            }
            append deck [finger_lines xs d g $rail $bulk $type $part [dict get $part fingers]]
            lappend probes single xs_1 [dict get $part fingers]
        }
    }

    append deck "\n.control\nset num_threads=1\n"
    append deck "dc vgate 0 0.9 0.5m\nlet current = -i(vdrain)\nmeas dc gate_v when current=$current\n"
    append deck "alter vgate dc = gate_v\nop\n"
    append deck "let drain_na = -i(vdrain)*1e9\nprint drain_na\n"
    if {$kind eq "composite"} {
        if {$type eq "n"} {
            append deck "let vx_v = v(x)\n"
        } else {
            append deck "let vx_v = v(vdd) - v(x)\n"
        }
        append deck "print vx_v\n"
    }
    foreach {role instance count} $probes {
        foreach quantity {gm gds gmbs cgg} {
            append deck "let ${role}_$quantity = [probe $instance $type $quantity]*$count\nprint ${role}_$quantity\n"
        }
    }

    # g_m over g_out, as the composite bench measures it
    append deck "alter vgate acmag = 1\nac lin 1 1 1\nlet whole_gm = mag(i(vdrain))\n"
    append deck "alter vgate acmag = 0\nalter vdrain acmag = 1\nac lin 1 1 1\n"
    append deck "let whole_gout = mag(i(vdrain))\nlet whole_gm_value = ac1.whole_gm\n"
    append deck "print whole_gm_value whole_gout\n"
    append deck ".endc\n.end\n"
}

# Diode-connected copies under mismatch, at the group's current
proc ::nakprim::sizing::mismatch_deck {group seed} {
    variable temperature
    variable samples
    lassign [group_facts $group] type current first sizes

    set deck [header "$group under mismatch" tt_mm $temperature $seed]
    append deck "vsupply vdd 0 dc 0.9\n"
    set rail [expr {$type eq "n" ? 0 : "vdd"}]
    for {set copy 1} {$copy <= $samples} {incr copy} {
        if {$type eq "n"} {
            append deck "isource$copy vdd g$copy dc $current\n"
        } else {
            append deck "isource$copy g$copy 0 dc $current\n"
        }
        if {[dict exists $sizes $first]} {
            append deck [finger_lines xs$copy g$copy g$copy $rail $rail $type [dict get $sizes $first] [dict get $sizes $first fingers]]
        } else {
            set lower [dict get $sizes ${first}L]
            set upper [dict get $sizes ${first}U]
            append deck [finger_lines xl$copy x$copy g$copy $rail $rail $type $lower [dict get $lower fingers]]
            append deck [finger_lines xu$copy g$copy g$copy x$copy $rail $type $upper [dict get $upper fingers]]
        }
    }
    append deck "\n.control\nset num_threads=1\nop\n"
    for {set copy 1} {$copy <= $samples} {incr copy} {
        if {$type eq "n"} {
            append deck "let gate_$copy = v(g$copy)\nprint gate_$copy\n"
        } else {
            append deck "let gate_$copy = v(vdd) - v(g$copy)\nprint gate_$copy\n"
        }
    }
    append deck ".endc\n.end\n"
}

# A MiM unit, for its capacitance
proc ::nakprim::sizing::capacitor_deck {} {
    variable capacitor_unit
    variable temperature
    set deck [header "MiM unit" tt $temperature]
    append deck "vtest top 0 dc 0 ac 1\nxc top 0 sky130_fd_pr__cap_mim_m3_1 w=[dict get $capacitor_unit w] l=[dict get $capacitor_unit l]\n"
    append deck ".control\nset num_threads=1\nac lin 1 1k 1k\nlet unit_ff = mag(i(vtest))/(2*pi*1e3)*1e15\nprint unit_ff\n.endc\n.end\n"
}

# The op-amp in a follower, for its operating point and open-loop figures
# At 1 Hz and below the loop gain is read from voltage injection alone, because INN draws
# no current and the current-injection term is negligible there.
proc ::nakprim::sizing::opamp_prelude {netlist section celsius supply} {
    variable common_mode
    variable load
    set deck [header "nakprim_opamp in a follower" $section $celsius]
    append deck ".include [file normalize $netlist]\n"
    append deck "vsupply vdd 0 dc $supply\nibias vdd ibias dc 100n\n"
    append deck "vinp inp 0 dc $common_mode ac 0\nvprobe inn out dc 0 ac 0\n"
    append deck "cload out 0 $load\nxdut vdd 0 inp inn out ibias nakprim_opamp\n"
}

proc ::nakprim::sizing::operating_deck {netlist section celsius supply} {
    set sizes [read_netlist $netlist]
    set deck [opamp_prelude $netlist $section $celsius $supply]
    append deck "\n.control\nset num_threads=1\nop\n"
    foreach node {vbp vbpc tail xa xb md n1 xm} {
        append deck "let node_$node = v(xdut.$node)\nprint node_$node\n"
    }
    foreach node {vdd ibias out} {
        append deck "let node_$node = v($node)\nprint node_$node\n"
    }
    dict for {name size} $sizes {
        set type [dict get $size type]
        if {$type eq "mim"} {
            continue
        }
        set instance "xdut.x[string tolower $name]_1"
        set count [dict get $size fingers]
        foreach quantity {vds id gm gds gmbs cgg} {
            set scale [expr {$quantity in {vds} ? 1 : $count}]
            append deck "let [string tolower $name]_$quantity = [probe $instance $type $quantity]*$scale\n"
            append deck "print [string tolower $name]_$quantity\n"
        }
    }
    append deck {
alter vprobe acmag = 1
ac dec 10 0.01 100meg
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let first_db = db(v(xdut.n1)/v(inn))
let second_db = db(v(out)/v(xdut.n1))
meas ac loop_1hz_db find loop_db at=1
let first_stage_db = first_db[0]
let second_stage_db = second_db[0]
let dc_db = loop_db[0]
print first_stage_db second_stage_db dc_db
let corner_db = dc_db - 3
meas ac dominant_hz when loop_db=corner_db fall=1
.endc
.end
}
}

# Common-mode points of the window sweep, in mV
proc ::nakprim::sizing::window_points {} {
    set points {}
    for {set millivolts 300} {$millivolts <= 800} {incr millivolts 10} {
        lappend points $millivolts
    }
    return $points
}

# Loop gain at 1 Hz over a common-mode sweep, with the drain voltages that move with it
proc ::nakprim::sizing::window_deck {netlist section celsius supply} {
    variable window_devices
    set deck [opamp_prelude $netlist $section $celsius $supply]
    append deck "\n.control\nset num_threads=1\nalter vprobe acmag = 1\n"
    foreach millivolts [window_points] {
        append deck "alter vinp dc = [expr {$millivolts/1000.0}]\nac lin 1 1 1\n"
        append deck "let gain_$millivolts = db(-v(out)/v(inn))\nprint gain_$millivolts\n"
        dict for {device type} $window_devices {
            set name [string tolower $device]_$millivolts
            append deck "let $name = abs([probe xdut.x[string tolower $device]_1 $type vds])\nprint $name\n"
        }
    }
    append deck ".endc\n.end\n"
}

# Reasons that a common-mode point is outside the window, empty when it is inside
# Each device here is a single device or the upper device of a composite, so it needs
# 4 kT/q across it, and the loop gain must meet the specification's 80 dB.
proc ::nakprim::sizing::window_reasons {gain drains celsius} {
    set reasons {}
    if {$gain < 80} {
        lappend reasons "gain [format %.1f $gain] dB"
    }
    set four [expr {4*[thermal_voltage $celsius]}]
    foreach device [lsort [dict keys $drains]] {
        if {[dict get $drains $device] < $four} {
            lappend reasons "$device V_DS [format %.3f [dict get $drains $device]] V"
        }
    }
    return $reasons
}

# A bench deck of benches/ on a netlist at one point, for the studies. The
# bench's title line gives way to the sizing header, and extra lines go in
# before the bench's own.
proc ::nakprim::sizing::bench_deck {bench title netlist section celsius supply {extra ""}} {
    set deck [header $title $section $celsius]
    append deck ".param vdd=$supply\n.include [file normalize $netlist]\n$extra"
    append deck [join [lrange [split $bench \n] 1 end] \n]
}

# Loop gain at 1 Hz, as the ac bench reads it, and at 1 mHz, below the dominant pole
proc ::nakprim::sizing::gain_deck {netlist section celsius supply} {
    set deck [opamp_prelude $netlist $section $celsius $supply]
    append deck "\n.control\nset num_threads=1\nalter vprobe acmag = 1\nac lin 1 1 1\n"
    append deck "let gain_db = db(-v(out)/v(inn))\nprint gain_db\n"
    append deck "ac lin 1 1m 1m\nlet dc_db = db(-v(out)/v(inn))\nprint dc_db\n.endc\n.end\n"
}

# Netlist with the planted fault input_upper_as_lower
# M1U and M2U are given the fingers of M1L and M2L. The design's netlist is not touched.
proc ::nakprim::sizing::faulted_netlist {netlist path} {
    set text [::nakprim::read_text $netlist netlist]
    set lines {}
    set lower {}
    foreach line [split $text \n] {
        if {[regexp {^X(M[12])U_\d+ } $line]} {
            continue
        }
        if {[regexp {^X(M[12])L_(\d+) (\S+) (\S+) (\S+) (.*)$} $line - device index drain gate source rest]} {
            set faulted "X${device}U_$index [expr {$device eq "M1" ? "XA" : "XB"}] $gate $drain $rest"
            lappend lower $faulted
        }
        if {$line eq ".ends nakprim_opamp"} {
            set lines [concat $lines [list "* deliberate test bug: input_upper_as_lower"] $lower]
        }
        lappend lines $line
    }
    if {![llength $lower]} {
        error "sizing: $netlist holds no M1L or M2L finger"
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

# Standard deviation of a list
proc ::nakprim::sizing::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sizing: a sigma needs two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values]/double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    expr {sqrt($sum/($count - 1))}
}
