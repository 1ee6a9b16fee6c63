# nakprim, matched analog primitives drawn in Magic

namespace eval ::nakprim {
    variable home [file dirname [file normalize [info script]]]
    variable kit_name ""
}

proc ::nakprim::read_text {path what} {
    if {![file exists $path]} {
        error "nakprim: $path: no such $what"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Kit loading
proc ::nakprim::use_kit {name} {
    variable home
    variable kit_name
    set path [file join $home kit $name.tcl]
    if {![file exists $path]} {
        error "nakprim: unknown kit '$name', no file kit/$name.tcl"
    }
    namespace eval ::nakprim::kit {
        variable rules [dict create]
        variable devices [dict create]
        variable taps [dict create]
        variable lambda_um 0
        variable tap_layers {}
        variable tap_kinds {}
        variable gate_layers {}
        variable metals {}
        variable vias {}
    }
    source $path
    set kit_name $name
}

foreach part {cell geometry group draw netlist check guard_ring composite_pair current_mirror centroid_pair mim_array route} {
    source [file join $::nakprim::home $part.tcl]
}
unset part

::nakprim::use_kit sky130

package provide nakprim 0.1
