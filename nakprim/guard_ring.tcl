# Guard ring: a closed tap annulus of given inner size

namespace eval ::nakprim {
    set keys(guard_ring) {primitive kit ring width height}
}

proc ::nakprim::guard_ring_check {where cell} {
    number $where width [dict get $cell width]
    number $where height [dict get $cell height]
}

proc ::nakprim::guard_ring_shapes {cell} {
    set tap [dict get $::nakprim::kit::taps [dict get $cell ring]]
    set inner [list 0 0 [nm [dict get $cell width]] [nm [dict get $cell height]]]
    ring $inner [dict get $cell ring] [dict get $tap net]
}

proc ::nakprim::guard_ring_ports {cell} {
    list [dict get $::nakprim::kit::taps [dict get $cell ring] net]
}

proc ::nakprim::guard_ring_instances {cell} {
    return {}
}
