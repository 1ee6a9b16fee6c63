# Centroid pair: two matched devices about one centre

namespace eval ::nakprim {
    set keys(centroid_pair) {primitive kit device pattern dummies ring devices}
}

proc ::nakprim::centroid_pair_check {where cell} {
    set info [check_group $where $cell]
    set devices [dict get $cell devices]
    check_devices $where $devices $info
    if {[dict size $devices] != 2} {
        refuse $where devices "a centroid pair holds two devices, not [dict size $devices]"
    }
    if {[dict get $cell pattern] ne "common_centroid"} {
        refuse $where pattern "a centroid pair is drawn common_centroid, not [dict get $cell pattern]"
    }
    lassign [dict keys $devices] a b
    set sizes_a [device_sizes [dict get $devices $a]]
    set sizes_b [device_sizes [dict get $devices $b]]
    if {$sizes_a ne $sizes_b} {
        refuse $where devices "$a and $b must be of one size (w, l and fingers times m of each part), not $sizes_a and $sizes_b"
    }
    set nets_a [outer_nets [dict get $devices $a]]
    set nets_b [outer_nets [dict get $devices $b]]
    if {[lindex $nets_a 0] eq [lindex $nets_b 0]} {
        refuse $where devices "$a and $b must have drains of their own, not both [lindex $nets_a 0]"
    }
    check_room $where $devices
    check_centroid $where $devices
}

proc ::nakprim::centroid_pair_shapes {cell} {
    group_cell_shapes $cell [dict get $cell devices] ""
}

proc ::nakprim::centroid_pair_ports {cell} {
    group_ports [dict get $cell devices] [dict get $::nakprim::kit::taps [dict get $cell ring] net]
}

proc ::nakprim::centroid_pair_instances {cell} {
    group_cell_instances $cell [dict get $cell devices]
}
