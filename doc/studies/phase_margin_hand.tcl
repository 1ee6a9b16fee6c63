# Phase margin by hand at one point, from the extracted netlist and its operating point

set here [file dirname [file normalize [info script]]]
source [file join $here crossings.tcl]

namespace eval ::nakprim::hand {
    variable models {n sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8_lvt}

    # Device roles by their nets, as drain gate source; a dash takes any net
    # Dummies, with every terminal on one net, have no role.
    variable roles {
        driver_lower  {- N1 VSS}
        driver_upper  {OUT N1 -}
        cascode       {N1 VBPC XB}
        mirror_upper  {N1 MD XM}
        mirror_lower  {XM MD VSS}
        diode_upper   {MD MD -}
        diode_lower   {- MD VSS}
        pair_upper    {XB INP -}
        pair_lower    {- INP TAIL}
    }
    variable quantities {id gm gmbs gds cgg capbd capbs}
}

# Net of an extracted node: its name up to the first double underscore
proc ::nakprim::hand::net {node} {
    string toupper [lindex [split [string map {__ \x01} $node] \x01] 0]
}

# Fingers, capacitors and wiring of an extracted netlist
# Returns a dict with devices {name {type d g s}}, capacitors {name {a b}} for MiM
# units, and wiring {{netA netB} farads} with each pair of nets once.
proc ::nakprim::hand::read_netlist {path} {
    set text [::nakprim::read_text $path netlist]
    set devices [dict create]
    set units [dict create]
    set wiring [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^(X\d+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet_01v8_lvt } $line - name d g s b type]} {
            dict set devices $name [list type $type d [net $d] g [net $g] s [net $s]]
        } elseif {[regexp {^(X\d+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)$} $line - name a b l w]} {
            dict set units $name [list [net $a] [net $b]]
            set unit [list $w $l]
        } elseif {[regexp {^C\S* (\S+) (\S+) (\S+)$} $line - a b value]} {
            if {![string is double -strict $value]} {
                error "hand: $path line $number: capacitor value '$value'"
            }
            set pair [lsort [list [net $a] [net $b]]]
            if {[lindex $pair 0] ne [lindex $pair 1]} {
                dict set wiring $pair [expr {([dict exists $wiring $pair] ? [dict get $wiring $pair] : 0) + $value}]
            }
        }
    }
    if {![dict size $devices]} {
        error "hand: $path holds no transistor"
    }
    if {![info exists unit]} {
        error "hand: $path holds no MiM unit"
    }
    dict create devices $devices units $units unit $unit wiring $wiring
}

# A finger's drain and source are either way round in the extraction, since
# fingers share their diffusion, so a role matches them in both orders.
proc ::nakprim::hand::matches {pattern device} {
    lassign $pattern d g s
    if {$g ne [dict get $device g]} {
        return 0
    }
    foreach {first second} [list [dict get $device d] [dict get $device s] [dict get $device s] [dict get $device d]] {
        if {($d eq "-" || $d eq $first) && ($s eq "-" || $s eq $second)} {
            return 1
        }
    }
    return 0
}

# Fingers of each role
proc ::nakprim::hand::fingers {devices} {
    variable roles
    set result [dict create]
    dict for {name device} $devices {
        if {[dict get $device d] eq [dict get $device g] && [dict get $device g] eq [dict get $device s]} {
            continue
        }
        dict for {role pattern} $roles {
            if {[matches $pattern $device]} {
                dict lappend result $role $name
                break
            }
        }
    }
    dict for {role -} $roles {
        if {![dict exists $result $role]} {
            error "hand: the netlist has no finger of the role $role"
        }
    }
    return $result
}

# Wiring capacitance of a net to every other net, and to one net alone
proc ::nakprim::hand::wire {wiring net {other ""}} {
    set sum 0.0
    dict for {pair value} $wiring {
        if {$net ni $pair} {
            continue
        }
        if {$other eq "" || $other in $pair} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Operating-point deck: the bench's header and sources, and the roles' sums
proc ::nakprim::hand::deck {header netlist parts roles} {
    variable models
    variable quantities
    set text "$header\n.include [file normalize $netlist]\n"
    append text "vsupply vdd 0 dc {vdd}\nibias vdd ibias dc 100n\nvinp inp 0 dc 0.55\n"
    append text "vprobe inn out dc 0\ncload out 0 10p\nxdut vdd 0 inp inn out ibias nakprim_opamp\n"
    lassign [dict get $parts unit] w l
    append text "vunit unit 0 dc 0 ac 1\nxunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\n"
    append text ".option klu\n.control\nset num_threads=1\nop\n"
    dict for {role names} $roles {
        set type [dict get $parts devices [lindex $names 0] type]
        set model [dict get $models $type]
        foreach quantity $quantities {
            set terms [lmap name $names {format "@m.xdut.%s.m%s\[%s\]" [string tolower $name] $model $quantity}]
            append text "let ${role}_$quantity = [join $terms +]\nprint ${role}_$quantity\n"
        }
    }
    append text "ac lin 1 1k 1k\nlet unit_f = mag(i(vunit))/(2*pi*1e3)\nprint unit_f\n.endc\n.end\n"
}

# Transconductance of a composite from its two devices' figures
# With the lower device's g_m and g_ds and the upper device's g_m and source
# conductance, the internal node moves by (g_mU - g_mL)/(g_dsL + g_sU) of the gate.
proc ::nakprim::hand::composite_gm {lower upper} {
    set source [expr {[dict get $upper gm] + [dict get $upper gmbs] + [dict get $upper gds]}]
    set internal [expr {([dict get $upper gm] - [dict get $lower gm])/([dict get $lower gds] + $source)}]
    expr {[dict get $upper gm] - $source*$internal}
}

# The hand figure
# The dominant pole at N1 takes 90 degrees. The pole at OUT, split by the
# compensation to g_m9 C_C / C_N1 C_L, and the frequency of eq. 9,
# g_mc / (C_C2 + C_XM), form the non-dominant pair. Half the signal passes the
# mirror, whose pole at g_m7 / C_MD and zero at twice it make a doublet.
proc ::nakprim::hand::margin {values crossing_hz} {
    set pi [expr {acos(-1)}]
    set w [expr {2*$pi*$crossing_hz}]
    set output [expr {[dict get $values gm9]*[dict get $values cc]/([dict get $values cn1]*[dict get $values load])}]
    set zero [expr {[dict get $values gmc]/([dict get $values cc2] + [dict get $values cxm])}]
    set mirror [expr {[dict get $values gm7]/[dict get $values cmd]}]
    set degrees [expr {180/$pi}]
    set pair [expr {$degrees*atan2($w/$output, 1 - $w*$w/($output*$zero))}]
    set doublet [expr {$degrees*(atan($w/$mirror) - atan($w/(2*$mirror)))}]
    dict create output_hz [expr {$output/(2*$pi)}] zero_hz [expr {$zero/(2*$pi)}] mirror_hz [expr {$mirror/(2*$pi)}] \
        pair_deg $pair doublet_deg $doublet margin_deg [expr {90 - $pair - $doublet}]
}

# Values of the hand figure from the netlist's parts and the operating point
proc ::nakprim::hand::values {parts op load} {
    set wiring [dict get $parts wiring]
    foreach role {driver_lower driver_upper mirror_upper mirror_lower diode_upper diode_lower cascode pair_upper} {
        foreach quantity {id gm gmbs gds cgg capbd capbs} {
            dict set device $role $quantity [dict get $op ${role}_$quantity]
        }
    }

    # Compensation units and their wiring to OUT
    set unit_count [dict create XB 0 XM 0]
    dict for {name pair} [dict get $parts units] {
        foreach node {XB XM} {
            if {$node in $pair && "OUT" in $pair} {
                dict incr unit_count $node
            }
        }
    }
    set unit [dict get $op unit_f]
    set xb [expr {[dict get $unit_count XB]*$unit + [wire $wiring XB OUT]}]
    set xm [expr {[dict get $unit_count XM]*$unit + [wire $wiring XM OUT]}]
    dict create \
        cc [expr {$xb + $xm}] cc2 $xm unit $unit \
        gm9 [composite_gm [dict get $device driver_lower] [dict get $device driver_upper]] \
        gm7 [composite_gm [dict get $device diode_lower] [dict get $device diode_upper]] \
        gmc [expr {[dict get $device mirror_upper gm] + [dict get $device mirror_upper gmbs] + [dict get $device mirror_upper gds]}] \
        cn1 [expr {[dict get $device driver_lower cgg] + [dict get $device driver_upper cgg] + [dict get $device cascode capbd]
            + [dict get $device mirror_upper capbd] + [wire $wiring N1] - [wire $wiring N1 OUT]}] \
        cmd [expr {[dict get $device diode_lower cgg] + [dict get $device diode_upper cgg] + [dict get $device mirror_lower cgg]
            + [dict get $device mirror_upper cgg] + [dict get $device diode_upper capbd] + [wire $wiring MD]}] \
        cxm [expr {[dict get $device mirror_upper capbs] + [dict get $device mirror_lower capbd] + [wire $wiring XM] - [wire $wiring XM OUT]}] \
        units_xb [dict get $unit_count XB] units_xm [dict get $unit_count XM] \
        load [expr {$load + [wire $wiring OUT] - [wire $wiring OUT XB] - [wire $wiring OUT XM] - [wire $wiring OUT N1]}]
}

# Hand figure at one point of a signoff run of the ac bench
# The run folder gives the models, temperature and supply, and the simulated
# crossing and margin. The deck runs in a folder of its own under build/hand.
proc ::nakprim::hand::at {netlist folder} {
    set parts [read_netlist $netlist]
    set roles [fingers [dict get $parts devices]]
    set run [::nakprim::read_text [file join $folder run.sp] "run deck"]
    set start [string first "\n.include cells.spice" $run]
    if {$start < 0} {
        error "hand: [file join $folder run.sp] does not include cells.spice"
    }
    set header [string range $run 0 [expr {$start - 1}]]
    set simulated [::nakprim::crossings::read_run [file join $folder run.log] {ugbw_khz phase_margin_deg}]
    set name [file tail $folder]
    set build [file join $::nakprim::sizing::root build hand]
    set op [dict get [::nakprim::sizing::run_decks $build [dict create $name [deck $header $netlist $parts $roles]] 1] $name]
    foreach quantity [concat unit_f [lmap role [dict keys $roles] {string cat $role _id}]] {
        if {![dict exists $op $quantity]} {
            error "hand: the operating point at $name printed no $quantity"
        }
    }
    set values [values $parts $op 10e-12]
    set hand [margin $values [expr {[dict get $simulated ugbw_khz]*1e3}]]
    dict merge $values $hand [dict create simulated_deg [dict get $simulated phase_margin_deg] crossing_khz [dict get $simulated ugbw_khz]]
}

# Inputs and result of one hand figure, as a Tcl dict file for the tests
proc ::nakprim::hand::write_fixture {path result where} {
    set handle [open $path w]
    puts $handle "# Written by doc/studies/phase_margin_hand.tcl from the extracted netlist at $where"
    dict for {key value} $result {
        puts $handle [list $key $value]
    }
    close $handle
}

proc ::nakprim::hand::main {args} {
    set usage "usage: tclsh doc/studies/phase_margin_hand.tcl NETLIST RUN_FOLDER ?FIXTURE?"
    if {[llength $args] < 2 || [llength $args] > 3} {
        error $usage
    }
    lassign $args netlist folder fixture
    set result [at $netlist $folder]
    set where [file tail $folder]
    puts "hand figure at $where"
    foreach key {gm9 gm7 gmc cn1 cmd cxm cc cc2 unit load output_hz zero_hz mirror_hz crossing_khz pair_deg doublet_deg margin_deg simulated_deg} {
        puts [format "  %-14s %.4g" $key [dict get $result $key]]
    }
    if {$fixture ne ""} {
        write_fixture $fixture $result $where
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::nakprim::hand::main {*}$::argv
}
