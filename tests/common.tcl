# Shared set-up of the test files
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nakprim

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nakprim-tests-[pid]]
file mkdir $scratch

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    nakprim::read_text $path file
}

# A bench deck at 0.9 V with a behavioural op-amp after its title line
# Fixed sources written as a sum, such as {0.55 + 0}, become plain numbers.
proc model_deck {bench model} {
    set text [string map {"{vdd}" 0.9} [read_file [file join $::root benches $bench.sp]]]
    regsub -all {\{([-+0-9.eE]+) \+ 0\}} $text {\1} text
    set lines [split $text \n]
    join [concat [lrange $lines 0 0] [list $model] [lrange $lines 1 end]] \n
}

# A cell dict written to a file of its own
proc cell_file {name cell} {
    write_file [file join $::scratch $name.tcl] "# test cell\n$cell\n"
}

proc base_composite {} {
    dict create primitive composite_pair kit sky130 device nfet_01v8_lvt \
        pattern interdigitated dummies 1 ring ptap \
        lower {w 4 l 5 fingers 2 m 1 nets {d X g G s S}} \
        upper {w 4 l 0.5 fingers 4 m 1 nets {d D g G s X}}
}

proc base_ring {} {
    dict create primitive guard_ring kit sky130 ring ptap width 6 height 4
}

# The error that reading a cell gives, or "accepted"
proc refusal {name cell} {
    if {[catch {nakprim::read_cell [cell_file $name $cell]} message]} {
        return $message
    }
    return accepted
}

# Draw cell files in Magic into a build folder
proc draw {build paths} {
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(NAKPRIM_BUILD) $build
    set ::env(NAKPRIM_CELLS) $paths
    exec magic -dnull -noconsole -rcfile $magicrc [file join $::root scripts draw.tcl] >& [file join $build draw.log]
}

# A Magic layout written from rects in internal units
proc write_mag {path sections labels} {
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    dict for {layer rects} $sections {
        append text "<< $layer >>\n"
        foreach rect $rects {
            append text "rect [join $rect { }]\n"
        }
    }
    append text "<< labels >>\n"
    foreach label $labels {
        lassign $label layer x1 y1 x2 y2 text_
        append text "rlabel $layer $x1 $y1 $x2 $y2 0 $text_\n"
    }
    append text "<< end >>\n"
    write_file $path $text
}

testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

proc base_mirror {} {
    dict create primitive current_mirror kit sky130 device nfet_01v8_lvt \
        pattern common_centroid dummies 1 ring ptap diode MA devices {
            MA {lower {w 4 l 4 fingers 4 m 1 nets {d XIN g IN s VSS}}
                upper {w 4 l 1 fingers 8 m 1 nets {d IN g IN s XIN}}}
            MB {lower {w 4 l 4 fingers 4 m 1 nets {d XOUT g IN s VSS}}
                upper {w 4 l 1 fingers 8 m 1 nets {d OUT g IN s XOUT}}}
        }
}

proc base_pair {} {
    dict create primitive centroid_pair kit sky130 device nfet_01v8_lvt \
        pattern common_centroid dummies 1 ring ptap devices {
            MA {w 5 l 2 fingers 4 m 1 nets {d DA g GA s S}}
            MB {w 5 l 2 fingers 4 m 1 nets {d DB g GB s S}}
        }
}

# A finite number, since string is double takes nan and inf
proc is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}
