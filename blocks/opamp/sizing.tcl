# Sizing of nakprim_opamp from the paper's equations, with the studies of its schematic

namespace eval ::nakprim::sizing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # Physical constants
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # Design point and targets
    variable temperature 27
    variable supply 0.9
    variable common_mode 0.55
    variable load 10e-12
    variable ugbw_target 210e3
    variable drain_test 0.3
    variable samples 40

    # Device groups
    # A lower or single device is set by its current density (W/L per 100 nA) or its W/L,
    # and by its length. An upper device is set by its ratio m to the lower one. Area
    # rules apply to the lower devices, which set each composite's current.
    variable groups {
        reference    {type n current 100e-9 devices {MB0}
                      lower {density 2 l 4 w 4} upper {ratio 8 l 1 w 4}}
        replica_tail {type n current 100e-9 devices {MR}
                      single {density 1.75 l 4 w 3.5}}
        replica_pair {type n current 50e-9 devices {MR1 MR2}
                      lower {density 80 l 1 w 5} upper {ratio 5 l 0.5 w 5}}
        pmos_bias    {type p current 100e-9 devices {MB2}
                      lower {density 8 l 6 w 12} upper {ratio 5 l 1.2 w 12}}
        cascode_sink {type n current 50e-9 devices {MB3}
                      single {density 1.75 l 4 w 3.5}}
        cascode_bias {type p current 50e-9 devices {MB4}
                      lower {density 4.2 l 10 w 10.5} upper {ratio 5 l 1 w 10.5}}
        tail         {type n current 200e-9 devices {MT}
                      single {density 1.75 l 4 w 3.5}}
        input_pair   {type n current 100e-9 devices {M1 M2} area 360
                      lower {density 40 l 3 w 10} upper {ratio 5 l 0.5 w 5}}
        fold_sources {type p current 240e-9 devices {M3 M4} area 480
                      lower {density 8 l 5 w 12} upper {ratio 5 l 1 w 12}}
        cascodes     {type p current 140e-9 devices {M5 M6}
                      single {ratio_wl 288 l 0.5 w 12}}
        mirror       {type n current 140e-9 devices {M7 M8} area 90
                      lower {ratio_wl 0.4 l 15 w 3} upper {ratio 100 l 1.5 w 7.5}}
        driver       {type n current 550e-9 devices {M9}
                      lower {ratio_wl 5 l 1 w 2.5} upper {ratio 12 l 0.5 w 2.5}}
        output_load  {type p current 550e-9 devices {M10}
                      lower {density 8 l 6 w 12} upper {ratio 5 l 1.2 w 12}}
    }

    # Currents of the mend
    # The gain margin is set by the source transconductance of the cascodes that carry
    # the compensation current, against that of the input pair. The fold sources carry
    # 240 nA and the tail 200 nA, so the cascodes and the mirror carry 140 nA, and the
    # output stage gives up 50 nA to keep the supply current (The crossing runs, section
    # The mend). With 500 nA the rising slew into 10 pF and the compensation fell under
    # 40 V/ms. The cascodes keep about the current density of the first sizing at half
    # the length, which leaves three quarters of their drain at N1, and the shorter
    # cascode bias lifts VBPC.
    # The mirror's upper devices have about half their first gate area, which moves the
    # mirror's pole up toward the crossing. A shorter upper device moved it further but
    # cost 8 dB of CMRR at fs, -40 C, 0.99 V.
    # The mirror's lower devices are long and narrow at the same area, so that MD sits
    # within about 20 mV of N1. M5 and M6 then have the same voltage across them, and
    # the supply no longer reaches N1 through the difference of their output
    # conductances (The crossing runs, section PSRR).
    # The fold sources' lower devices shorten to 5 um rather than widen, because fingers
    # over 12 um wide take another contact column and their cell's .mag passes 50 KB.
    # Their area rule is therefore 480 um2, which keeps the offset budget under 2 mV.

    # Replica and input pair of the CMRR mend
    # The PMOS bias VBP is set by a replica of the tail and the input pair, so that a
    # common-mode step moves the fold sources' current by the same share as the tail's,
    # and the unequal currents of the fold sources and mirror under mismatch no longer
    # turn it into a differential error (The op-amp under mismatch, section The mend).
    # The replica halves are the first input pair's devices at half its current. With
    # the longer lower devices of the input pair, that keeps R within a few millivolts
    # of TAIL, so that MR leaves saturation no earlier than MT at the window's low edge.
    # The input pair's lower devices have nine times their first area, which lowers the
    # rest of the common-mode error, from the pair's own output conductance, under
    # mismatch. Their upper devices keep their size, since a wider drain at XA and XB
    # cost 15 degrees of phase margin on the schematic.

    # Compensation
    # CC1 takes two elevenths of the MiM units and CC2 the rest, in 10.2 um units. With
    # the currents above, that split gave the largest least phase margin over the locked
    # points and the crossings for a least unity-gain frequency of about 160 kHz (The
    # crossing runs, section The mend). The units are the most whose hand crossing meets
    # the unity-gain target above, 210 kHz by the hand form, which is under the plan's
    # 250 kHz because the crossing at the cold, low-capacitance corners sets the phase
    # margin there.
    variable capacitor_unit {w 10.2 l 10.2}
    variable cc1_share [expr {2.0/11}]

    # Second-pole rule
    # The non-dominant pair of indirect compensation must sit at least this many times
    # above the unity-gain frequency, which bounds the capacitance at N1.
    variable pole_ratio 2.5

    variable models {n sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8_lvt}
}

if {$::nakprim::sizing::root ni $::auto_path} {
    lappend ::auto_path $::nakprim::sizing::root
}
package require nakprim

proc ::nakprim::sizing::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    expr {$boltzmann*($celsius + 273.15)/$charge}
}

# Widths and fingers
proc ::nakprim::sizing::fingers {what width finger_width} {
    set count [expr {round($width/$finger_width)}]
    if {$count < 1 || abs($count*$finger_width - $width) > 1e-6*$width + 1e-9} {
        error "sizing: $what: W = $width um is not a whole number of $finger_width um fingers"
    }
    return $count
}

proc ::nakprim::sizing::aspect {part current} {
    if {[dict exists $part density]} {
        return [expr {[dict get $part density]*$current/100e-9}]
    }
    if {[dict exists $part ratio_wl]} {
        return [dict get $part ratio_wl]
    }
    error "sizing: a lower or single device needs density or ratio_wl"
}

# Sizes of every device of the op-amp
# Returns a dict from device name (MB0L, M3U, MT) to {type w l fingers}.
proc ::nakprim::sizing::sizes {} {
    variable groups
    set result [dict create]
    dict for {group spec} $groups {
        set current [dict get $spec current]
        set type [dict get $spec type]
        if {[dict exists $spec single]} {
            set part [dict get $spec single]
            set w_over_l [aspect $part $current]
            set l [dict get $part l]
            set count [fingers "$group single" [expr {$w_over_l*$l}] [dict get $part w]]
            foreach device [dict get $spec devices] {
                dict set result $device [list type $type w [dict get $part w] l $l fingers $count]
            }
            continue
        }

        set lower [dict get $spec lower]
        set upper [dict get $spec upper]
        set lower_wl [aspect $lower $current]
        set lower_count [fingers "$group lower" [expr {$lower_wl*[dict get $lower l]}] [dict get $lower w]]
        set upper_wl [expr {[dict get $upper ratio]*$lower_wl}]
        set upper_count [fingers "$group upper" [expr {$upper_wl*[dict get $upper l]}] [dict get $upper w]]

        if {[dict exists $spec area]} {
            set area [expr {$lower_count*[dict get $lower w]*[dict get $lower l]}]
            if {$area < [dict get $spec area] - 1e-9} {
                error "sizing: $group lower device has $area um2, under its area rule of [dict get $spec area] um2"
            }
        }
        foreach device [dict get $spec devices] {
            dict set result ${device}L [list type $type w [dict get $lower w] l [dict get $lower l] fingers $lower_count]
            dict set result ${device}U [list type $type w [dict get $upper w] l [dict get $upper l] fingers $upper_count]
        }
    }
    return $result
}

# Group of a device name
proc ::nakprim::sizing::group_of {device} {
    variable groups
    regsub {[LU]$} $device {} base
    dict for {group spec} $groups {
        if {$base in [dict get $spec devices]} {
            return $group
        }
    }
    error "sizing: $device belongs to no group"
}

# Equation 2, sub-threshold transconductance
proc ::nakprim::sizing::transconductance {current slope celsius} {
    expr {$current/($slope*[thermal_voltage $celsius])}
}

# Equation 4, output resistance of a composite (1 lower, 2 upper)
proc ::nakprim::sizing::composite_resistance {ro1 ro2 gm2 gmb2} {
    expr {$ro1 + $ro2 + ($gm2 + $gmb2)*$ro1*$ro2}
}

# Equation 6, intrinsic gain of a composite
proc ::nakprim::sizing::composite_gain {gm1 ro1 gm2 gmb2 ro2} {
    expr {$gm1*$ro1 + $gm2*$ro2 + $gm1*$ro1*($gm2 + $gmb2)*$ro2}
}

# Equation 9, the left-half-plane zero, with the source transconductance I/(kT/q)
proc ::nakprim::sizing::zero_frequency {current celsius capacitance node_capacitance} {
    set source_gm [expr {$current/[thermal_voltage $celsius]}]
    expr {$source_gm/(2*acos(-1)*($capacitance + $node_capacitance))}
}

# Equations 16 to 18, a pole from its node's resistance and capacitance
proc ::nakprim::sizing::pole_frequency {resistance capacitance} {
    expr {1.0/(2*acos(-1)*$resistance*$capacitance)}
}

# Resistances in parallel
proc ::nakprim::sizing::parallel {args} {
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + 1.0/$value}]
    }
    expr {1.0/$sum}
}

# Unity-gain frequency of a one-pole loop lifted by a left-half-plane zero
# With |T| = (f_gbw / f) sqrt(1 + (f / f_z)^2), the crossing is at
# f_gbw / sqrt(1 - (f_gbw / f_z)^2). A zero at or below f_gbw gives no crossing here.
proc ::nakprim::sizing::crossing {gm1 effective zero} {
    set product [expr {$gm1/(2*acos(-1)*$effective)}]
    if {$product >= $zero} {
        return Inf
    }
    expr {$product/sqrt(1 - ($product/$zero)**2)}
}

# MiM units for the unity-gain target
# The current through CC2 enters XM, where it divides between the source of M8U and the
# drain of M8L, which is in triode. Only the share that reaches N1 compensates. CC2 also
# makes the zero of eq. 9 with the source transconductance of M8U, which lifts the loop
# gain at the crossing. The target is a least unity-gain frequency, so the most units
# whose crossing still meets it are taken.
proc ::nakprim::sizing::capacitor_units {gm1 unit_capacitance xm_share source_gm} {
    variable ugbw_target
    variable cc1_share
    set chosen ""
    for {set total 2} {$total <= 200} {incr total} {
        set cc1 [expr {max(1, round($cc1_share*$total))}]
        set cc2 [expr {$total - $cc1}]
        set effective [expr {$unit_capacitance*($cc1 + $xm_share*$cc2)}]
        set zero [expr {$source_gm/(2*acos(-1)*$cc2*$unit_capacitance)}]
        set frequency [crossing $gm1 $effective $zero]
        if {$frequency < $ugbw_target} {
            break
        }
        set chosen [list CC1 $cc1 CC2 $cc2 effective $effective zero $zero crossing $frequency]
    }
    if {$chosen eq ""} {
        error "sizing: no number of MiM units meets the unity-gain target of $ugbw_target Hz"
    }
    return $chosen
}

# Worst of a list of {value where} pairs
# Picks the least value for a lower bound and the greatest for an upper bound.
proc ::nakprim::sizing::worst {pairs sense} {
    if {![llength $pairs]} {
        error "sizing: no value to pick a worst from"
    }
    if {$sense ni {min max}} {
        error "sizing: sense must be min or max, not '$sense'"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        set value [lindex $pair 0]
        if {($sense eq "min" && $value < [lindex $best 0]) || ($sense eq "max" && $value > [lindex $best 0])} {
            set best $pair
        }
    }
    return $best
}

# Common-mode window from a sweep
# Returns the edges of the run of points around the common mode whose gain meets the
# bound, or an error when the common mode itself misses it.
proc ::nakprim::sizing::window {points bound centre} {
    set points [lsort -real -index 0 $points]
    set index -1
    set nearest ""
    foreach point $points {
        incr index
        if {$nearest eq "" || abs([lindex $point 0] - $centre) < $nearest} {
            set nearest [expr {abs([lindex $point 0] - $centre)}]
            set middle $index
        }
    }
    if {![info exists middle] || [lindex $points $middle 1] < $bound} {
        error "sizing: the gain at the common mode is under $bound dB"
    }
    set low $middle
    while {$low > 0 && [lindex $points [expr {$low - 1}] 1] >= $bound} {
        incr low -1
    }
    set high $middle
    while {$high < [llength $points] - 1 && [lindex $points [expr {$high + 1}] 1] >= $bound} {
        incr high
    }
    list [lindex $points $low 0] [lindex $points $high 0]
}

# Netlist reading
# Returns a dict from device name to {type w l fingers}, and counts MiM units.
proc ::nakprim::sizing::read_netlist {path} {
    variable models
    set text [::nakprim::read_text $path netlist]
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line] || [string match ".subckt *" $line] || [string match ".ends*" $line]} {
            continue
        }
        if {[regexp {^X(\w+?)_(\d+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+w=([\d.]+)\s+l=([\d.]+)$} $line - name index model w l]} {
            set type [expr {$model eq [dict get $models n] ? "n" : $model eq [dict get $models p] ? "p" : ""}]
            if {$type eq ""} {
                error "sizing: $path line $number: unknown model $model"
            }
            set entry [list type $type w $w l $l]
        } elseif {[regexp {^X(CC\d)_(\d+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)$} $line - name index w l]} {
            set entry [list type mim w $w l $l]
        } else {
            error "sizing: $path line $number: unparsed line '$line'"
        }
        if {[dict exists $result $name]} {
            set known [dict get $result $name]
            if {[dict remove $known fingers] ne $entry} {
                error "sizing: $path line $number: $name has fingers of different sizes"
            }
            dict set result $name fingers [expr {[dict get $known fingers] + 1}]
        } else {
            dict set result $name [concat $entry fingers 1]
        }
    }
    if {![dict size $result]} {
        error "sizing: $path holds no device"
    }
    return $result
}

# Differences between two size dicts, empty when they agree
proc ::nakprim::sizing::compare_sizes {expected found} {
    set differences {}
    foreach name [lsort [dict keys $expected]] {
        if {![dict exists $found $name]} {
            lappend differences "$name is missing"
            continue
        }
        foreach key {type w l fingers} {
            set want [dict get $expected $name $key]
            set have [dict get $found $name $key]
            if {[string is double -strict $want] && [string is double -strict $have]} {
                set equal [expr {abs($want - $have) <= 1e-9*max(1.0, abs($want))}]
            } else {
                set equal [expr {$want eq $have}]
            }
            if {!$equal} {
                lappend differences "$name $key is $have, the sizing gives $want"
            }
        }
    }
    foreach name [lsort [dict keys $found]] {
        if {![dict exists $expected $name]} {
            lappend differences "$name is not in the sizing"
        }
    }
    return $differences
}

# Figures printed by ngspice as name = value
proc ::nakprim::sizing::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$} $line - name value]} {
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

foreach part {sizing_runs sizing_report} {
    source [file join $::nakprim::sizing::here $part.tcl]
}
unset part

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::nakprim::sizing::main {*}$::argv
}
