# Current mirror: a diode device and its outputs, or outputs alone

namespace eval ::nakprim {
    set keys(current_mirror) {primitive kit device pattern dummies ring diode devices}
}

proc ::nakprim::current_mirror_check {where cell} {
    set info [check_group $where $cell]
    set devices [dict get $cell devices]
    check_devices $where $devices $info
    if {[dict size $devices] < 2} {
        refuse $where devices "a mirror needs at least two devices, not [dict size $devices]"
    }

    # One gate net and one source net
    set gates {}
    set sources {}
    dict for {name device} $devices {
        lassign [outer_nets $device] d g s
        lappend gates $g
        lappend sources $s
    }
    if {[llength [lsort -unique $gates]] != 1} {
        refuse $where devices "a mirror's gates must be one net, not [join [lsort -unique $gates] {, }]"
    }
    if {[llength [lsort -unique $sources]] != 1} {
        refuse $where devices "a mirror's sources must be one net, not [join [lsort -unique $sources] {, }]"
    }
    set gate [lindex $gates 0]

    # The diode joins its drain to the gates, and no output does.
    set diode [dict get $cell diode]
    if {$diode ne ""} {
        if {![dict exists $devices $diode]} {
            refuse $where diode "no device '$diode'"
        }
        set d [lindex [outer_nets [dict get $devices $diode]] 0]
        if {$d ne $gate} {
            refuse $where diode "the diode $diode must have its drain on the gate net $gate, not $d"
        }
    }
    dict for {name device} $devices {
        set d [lindex [outer_nets $device] 0]
        if {$name ne $diode && $d eq $gate} {
            refuse $where devices "$name is not the diode and must not have its drain on the gate net $gate"
        }
    }
    check_room $where $devices
    if {[dict get $cell pattern] eq "common_centroid"} {
        check_centroid $where $devices
    }
}

proc ::nakprim::current_mirror_shapes {cell} {
    group_cell_shapes $cell [dict get $cell devices] [dict get $cell diode]
}

proc ::nakprim::current_mirror_ports {cell} {
    group_ports [dict get $cell devices] [dict get $::nakprim::kit::taps [dict get $cell ring] net]
}

proc ::nakprim::current_mirror_instances {cell} {
    group_cell_instances $cell [dict get $cell devices]
}
