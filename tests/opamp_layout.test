# The op-amp's assembly against its hand-written netlist
source [file join [file dirname [info script]] common.tcl]

set netlist_path [file join $root blocks opamp nakprim_opamp.spice]
set spec [nakprim::read_dict [file join $root blocks opamp placement.tcl] placement]

# Composite pairs carry no device name, so the op-amp's name is given here.
set pair_names {opamp_output_driver M9 opamp_output_load M10 opamp_bias_p MB2 opamp_bias_cascode MB4
    opamp_replica_inn MR1 opamp_replica_inp MR2}

# Ports, devices and the nets of each device of a hand-written subcircuit
proc read_netlist {text} {
    set ports {}
    set devices [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*|$)} $line] || [regexp {^\.ends} $line]} {
            continue
        }
        if {[regexp {^\.subckt\s+\S+\s+(.+)$} $line - names]} {
            set ports $names
            continue
        }
        if {[regexp {^X(M[A-Z]*[0-9]*(?:L|U)?)_\d+ (\S+) (\S+) (\S+) \S+ \S+ w=\S+ l=\S+$} $line - name d g s]} {
            dict set devices $name [list $d $g $s]
            continue
        }
        if {[regexp {^X(CC[0-9]+)_\d+ (\S+) (\S+) \S+ w=\S+ l=\S+$} $line - name top bottom]} {
            dict set devices $name [list $top $bottom]
            continue
        }
        error "unparsed netlist line '$line'"
    }
    if {![llength $ports]} {
        error "the netlist has no .subckt line"
    }
    dict create ports $ports devices $devices
}

# Device names and nets of one cell dict
proc cell_contents {cell pair_names} {
    set name [dict get $cell name]
    set devices {}
    set nets [list [dict get $::nakprim::kit::taps [dict get $cell ring] net]]
    switch -- [dict get $cell primitive] {
        composite_pair {
            set parts [nakprim::group_parts [dict create [dict get $pair_names $name] [dict filter $cell key lower upper]]]
        }
        current_mirror - centroid_pair {
            set parts [nakprim::group_parts [dict get $cell devices]]
        }
        mim_array {
            set parts {}
            dict for {capacitor body} [dict get $cell capacitors] {
                lappend devices $capacitor
                lappend nets {*}[dict values [dict get $body nets]]
            }
        }
        default {
            error "cell $name: primitive [dict get $cell primitive] is not in the op-amp"
        }
    }
    foreach part $parts {
        lassign $part - device tag body
        lappend devices $device$tag
        lappend nets {*}[dict values [dict get $body nets]]
    }
    dict create devices $devices nets [lsort -unique $nets]
}

# What the assembly leaves out of the netlist
proc assembly_findings {spec netlist block pair_names} {
    set findings {}
    set contents [dict create]
    dict for {instance entry} [dict get $spec instances] {
        set cell [nakprim::read_cell [file join $::root cells [dict get $entry cell].tcl]]
        dict set contents $instance [cell_contents $cell $pair_names]
    }

    # Devices
    dict for {device nets} [dict get $netlist devices] {
        set placed {}
        dict for {instance content} $contents {
            if {$device in [dict get $content devices]} {
                lappend placed $instance
            }
        }
        if {[llength $placed] != 1} {
            lappend findings "device $device has [llength $placed] placed cells"
        }
    }

    # Nets that leave a cell, and the pins the spec takes them from
    set pins [dict create]
    dict for {net items} [dict get $spec nets] {
        foreach item $items {
            if {[lindex $item 0] eq "pin"} {
                lassign [split [lindex $item 1] .] instance pin
                if {$pin ne $net} {
                    lappend findings "net $net is routed from pin $instance.$pin"
                }
                dict lappend pins $net $instance
            }
        }
    }
    set nets [lsort -unique [concat {*}[dict values [dict get $netlist devices]]]]
    foreach net $nets {
        set touching {}
        set rings {}
        dict for {instance content} $contents {
            if {$net in [dict get $content nets]} {
                lappend touching $instance
            }
        }
        if {[llength $touching] < 2 && $net ni [dict get $netlist ports]} {
            continue
        }
        if {[dict exists $block links $net]} {
            foreach instance [lsort [joined_group [dict get $block links $net] [lindex $touching 0]]] {
                lappend rings $instance
            }
            foreach instance $touching {
                if {$instance ni $rings} {
                    lappend findings "net $net: $instance is not joined to the other rings of $net"
                }
            }
            continue
        }
        if {![dict exists $pins $net]} {
            lappend findings "net $net has no wire"
            continue
        }
        foreach instance $touching {
            if {$instance ni [dict get $pins $net]} {
                lappend findings "net $net: no wire to $instance"
            }
        }
    }

    # Ports
    if {[dict get $spec ports] ne [dict get $netlist ports]} {
        lappend findings "ports [dict get $spec ports] differ from the netlist's [dict get $netlist ports]"
    }
    return $findings
}

# Instances joined to one instance through plates and bridges
proc joined_group {links start} {
    set group [list $start]
    set grown 1
    while {$grown} {
        set grown 0
        foreach pair $links {
            lassign $pair a b
            if {($a in $group) != ($b in $group)} {
                lappend group [expr {$a in $group ? $b : $a}]
                set grown 1
            }
        }
    }
    return $group
}

proc spec_cells {spec} {
    lmap cell [lsort -unique [lmap {instance entry} [dict get $spec instances] {dict get $entry cell}]] {
        nakprim::read_cell [file join $::root cells $cell.tcl]
    }
}

set netlist [read_netlist [read_file $netlist_path]]
set block [nakprim::assemble $spec [spec_cells $spec]]

test opamp-layout-routing "the assembly routes without a spacing finding" -body {
    dict get $block findings
} -result {}

test opamp-layout-netlist "every device has a placed cell and every net a wire" -body {
    assembly_findings $spec $netlist $block $pair_names
} -result {}

test opamp-layout-devices "the netlist holds the op-amp's 31 transistor parts and two capacitors" -body {
    dict size [dict get $netlist devices]
} -result 33

test opamp-layout-device-removed "a copy without the tail cell names its devices" -body {
    set copy $spec
    dict unset copy instances tail
    dict set copy supplies [lsearch -all -inline -not [dict get $copy supplies] "*tail*"]
    set findings [assembly_findings $copy $netlist $block $pair_names]
    lsearch -all -inline $findings "device *"
} -result {{device MB3 has 0 placed cells} {device MT has 0 placed cells}}

test opamp-layout-pin-removed "a copy without one pin of a net names it" -body {
    set copy $spec
    dict set copy nets VBPC [lsearch -all -inline -not [dict get $copy nets VBPC] "*tail.VBPC*"]
    assembly_findings $copy $netlist $block $pair_names
} -result {{net VBPC: no wire to tail}}

test opamp-layout-net-removed "a copy without one net names it" -body {
    set copy $spec
    dict unset copy nets TAIL
    assembly_findings $copy $netlist $block $pair_names
} -result {{net TAIL has no wire}}

test opamp-layout-wrong-pin "a pin taken for the wrong net is named" -body {
    set copy $spec
    dict set copy nets MD [concat [dict get $copy nets MD] {{pin mirror.N1 C5 30}}]
    assembly_findings $copy $netlist $block $pair_names
} -result {{net MD is routed from pin mirror.N1}}

test opamp-layout-ring-unjoined "a ring left without its bridge is named" -body {
    set copy $block
    dict set copy links VSS [lsearch -all -inline -not [dict get $block links VSS] "*driver*"]
    assembly_findings $spec $netlist $copy $pair_names
} -result {{net VSS: driver is not joined to the other rings of VSS}}

test opamp-layout-garbled "a netlist line that can't be read fails" -body {
    read_netlist ".subckt nakprim_opamp A B\nXM1L_1 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5\n.ends"
} -returnCodes error -match glob -result "unparsed netlist line*"

test opamp-layout-missing "a missing netlist fails" -body {
    read_file [file join $scratch no_such.spice]
} -returnCodes error -match glob -result "*no such file*"

test opamp-layout-short "a short between two nets of the spec is a routing finding" -body {
    set copy $spec
    dict set copy nets MD [concat [dict get $copy nets MD] {{run -16.5 C3 C5}}]
    set findings [dict get [nakprim::assemble $copy [spec_cells $copy]] findings]
    expr {[llength $findings] > 0}
} -result 1

test opamp-layout-unknown-row "an instance in a row that the spec doesn't have is refused" -body {
    set copy $spec
    dict set copy instances tail row N4
    nakprim::assemble $copy [spec_cells $copy]
} -returnCodes error -match glob -result "*instance tail: row 'N4' with a span of 1 is not within the rows*"

test opamp-layout-span "a cell that hangs below the last row is refused" -body {
    set copy $spec
    dict set copy instances compensation span 3
    nakprim::assemble $copy [spec_cells $copy]
} -returnCodes error -match glob -result "*instance compensation: row 'N2' with a span of 3*"

test opamp-layout-no-channel "a row without a channel is refused" -body {
    set copy $spec
    dict unset copy channels N2
    nakprim::assemble $copy [spec_cells $copy]
} -returnCodes error -result "nakprim: row N2 has no channel below it"

file delete -force $scratch
cleanupTests
