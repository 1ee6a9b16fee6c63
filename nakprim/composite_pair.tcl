# Composite pair: the lower and upper device of one composite cascode

namespace eval ::nakprim {
    set keys(composite_pair) {primitive kit device pattern dummies ring lower upper}
}

proc ::nakprim::composite_pair_check {where cell} {
    set info [check_group $where $cell]
    if {[dict get $cell pattern] ne "interdigitated"} {
        refuse $where pattern "a composite pair holds one device a row, which can't make [dict get $cell pattern]"
    }
    check_composite $where "" $cell $info
    set lower [dict get $cell lower nets]
    set upper [dict get $cell upper nets]

    # A diode joins drain and gate, and the source may be the ring's net.
    set ring_net [dict get $::nakprim::kit::taps [dict get $cell ring] net]
    set names [list [dict get $upper d] [dict get $lower d] [dict get $lower s]]
    if {[dict get $upper d] ne [dict get $lower g]} {
        lappend names [dict get $lower g]
    }
    if {[dict get $lower s] ne $ring_net} {
        lappend names $ring_net
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        refuse $where nets "terminals [join $names {, }] must be distinct nets"
    }
}

proc ::nakprim::composite_pair_devices {cell} {
    dict create "" [dict create lower [dict get $cell lower] upper [dict get $cell upper]]
}

proc ::nakprim::composite_pair_diode {cell} {
    expr {[dict get $cell upper nets d] eq [dict get $cell upper nets g] ? "" : "-"}
}

proc ::nakprim::composite_pair_shapes {cell} {
    group_cell_shapes $cell [composite_pair_devices $cell] [composite_pair_diode $cell]
}

proc ::nakprim::composite_pair_ports {cell} {
    group_ports [composite_pair_devices $cell] [dict get $::nakprim::kit::taps [dict get $cell ring] net]
}

proc ::nakprim::composite_pair_instances {cell} {
    group_cell_instances $cell [composite_pair_devices $cell]
}
