# The op-amp's primitive cells against its hand-written netlist
source [file join [file dirname [info script]] common.tcl]

# Composite pairs carry no device name, so the op-amp's name is given here.
set pair_names {opamp_output_driver M9 opamp_output_load M10 opamp_bias_p MB2 opamp_bias_cascode MB4
    opamp_replica_inn MR1 opamp_replica_inp MR2}

# Device parts of a netlist: NAME:PART -> {total width, length, drain gate source, count}
proc netlist_parts {text} {
    set parts [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X(M[A-Z]*[0-9]*?)(L|U)?_\d+ (\S+) (\S+) (\S+) \S+ \S+ w=(\S+) l=(\S+)$} $line - name part d g s w l]} {
            if {[regexp {^X} $line] && ![regexp {^XCC} $line]} {
                error "unparsed device line '$line'"
            }
            continue
        }
        add_part parts $name:$part $w $l [list $d $g $s] 1
    }
    return $parts
}

proc add_part {variable key w l nets count} {
    upvar 1 $variable parts
    if {[dict exists $parts $key]} {
        lassign [dict get $parts $key] total length known number
        if {$length != $l || $known ne $nets} {
            error "$key: fingers differ in length or nets"
        }
        dict set parts $key [list [expr {$total + $w * $count}] $l $nets [expr {$number + $count}]]
    } else {
        dict set parts $key [list [expr {$w * $count}] $l $nets $count]
    }
}

# The same from the cell dicts
proc cell_parts {root pair_names} {
    set parts [dict create]
    foreach path [lsort [glob [file join $root cells opamp_*.tcl]]] {
        set cell [nakprim::read_cell $path]
        set name [dict get $cell name]
        switch -- [dict get $cell primitive] {
            composite_pair {
                set devices [dict create [dict get $pair_names $name] [dict filter $cell key lower upper]]
            }
            current_mirror - centroid_pair {
                set devices [dict get $cell devices]
            }
            default {
                continue
            }
        }
        foreach part [nakprim::group_parts $devices] {
            lassign $part id device tag body

            # The halves of a composite drawn in two cells carry the part in their names.
            if {$tag eq "" && [regexp {^(M[A-Z]*[0-9]+)(L|U)$} $device - base half]} {
                set device $base
                set tag $half
            }
            set count [nakprim::part_fingers $body]
            set nets [lmap key {d g s} {dict get $body nets $key}]
            add_part parts $device:$tag [dict get $body w] [dict get $body l] $nets $count
        }
    }
    return $parts
}

proc round_parts {parts} {
    lsort -stride 2 [dict map {key value} $parts {
        lassign $value total length nets
        list [format %.3f $total] [format %.3f $length] $nets
    }]
}

set netlist [read_file [file join $root blocks opamp nakprim_opamp.spice]]

test every-device "every transistor of the op-amp is in one cell, with its total width, length and nets" -body {
    set from_netlist [round_parts [netlist_parts $netlist]]
    set from_cells [round_parts [cell_parts $root $pair_names]]
    set differences {}
    foreach key [lsort -unique [concat [dict keys $from_netlist] [dict keys $from_cells]]] {
        set a [expr {[dict exists $from_netlist $key] ? [dict get $from_netlist $key] : "absent"}]
        set b [expr {[dict exists $from_cells $key] ? [dict get $from_cells $key] : "absent"}]
        if {$a ne $b} {
            lappend differences "$key: netlist $a, cells $b"
        }
    }
    list [dict size $from_netlist] $differences
} -result {31 {}}

test parts-sum "fingers of one device add up their widths" -body {
    netlist_parts "XM1L_1 X1 INN TAIL VSS model w=5 l=1\nXM1L_2 X1 INN TAIL VSS model w=5 l=1\n"
} -result {M1:L {10 1 {X1 INN TAIL} 2}}

test parts-net-differs "fingers of one device on other nets fail" -body {
    netlist_parts "XM1L_1 X1 INN TAIL VSS model w=5 l=1\nXM1L_2 X2 INN TAIL VSS model w=5 l=1\n"
} -returnCodes error -match glob -result "*differ in length or nets*"

test parts-garbled "a garbled device line fails" -body {
    netlist_parts "XM1L_1 X1 INN TAIL VSS model w=5\n"
} -returnCodes error -match glob -result "*unparsed device line*"

cleanupTests
