# Cell pictures drawn by scripts/picture.py
# The pictures don't need the nakprim package, so the shared set-up is not sourced.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nakprim-tests-[pid]]
file mkdir $scratch

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
testConstraint klayout [expr {![catch {exec $python -c "import klayout.lay"}]}]

# GDS writer
proc gds_record {type kind {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $kind]$data
}

proc gds_name {name} {
    if {[string length $name] % 2} {
        append name \0
    }
    return $name
}

# Each structure is a name and a list of elements, {box LAYER DATATYPE X1 Y1 X2 Y2} or {ref CELL X Y}.
# The units are the bytes Magic writes for 1 nm in 1 um.
proc write_gds {path structures} {
    set dates [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [gds_record 0 2 [binary format S 600]]
    append data [gds_record 1 2 $dates]
    append data [gds_record 2 6 [gds_name test]]
    append data [gds_record 3 5 [binary format H* 3e4189374bc6a7f03944b82fa09b5a54]]
    foreach {name elements} $structures {
        append data [gds_record 5 2 $dates]
        append data [gds_record 6 6 [gds_name $name]]
        foreach element $elements {
            switch [lindex $element 0] {
                box {
                    lassign $element - layer datatype x1 y1 x2 y2
                    append data [gds_record 8 0]
                    append data [gds_record 13 2 [binary format S $layer]]
                    append data [gds_record 14 2 [binary format S $datatype]]
                    append data [gds_record 16 3 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
                }
                ref {
                    lassign $element - cell x y
                    append data [gds_record 10 0]
                    append data [gds_record 18 6 [gds_name $cell]]
                    append data [gds_record 16 3 [binary format I2 [list $x $y]]]
                }
            }
            append data [gds_record 17 0]
        }
        append data [gds_record 7 0]
    }
    append data [gds_record 4 0]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    return $path
}

# Run the script and return its exit status and output
proc picture {output paths {pdk_root ""}} {
    set saved [array get ::env PDK_ROOT]
    if {$pdk_root ne ""} {
        set ::env(PDK_ROOT) $pdk_root
    }
    set status [catch {exec $::python [file join $::root scripts picture.py] $output {*}$paths 2>@1} message options]
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
    if {$status} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {
            error $message
        }
        return [list $code $message]
    }
    return [list 0 $message]
}

# Share of the picture's pixels that differ from the corner pixel, taking every third pixel
proc covered {path} {
    set code {
import sys
import klayout.lay as lay
image = lay.PixelBuffer.read_png(sys.argv[1])
background = image.pixel(0, 0)
pixels = [image.pixel(x, y) for x in range(0, image.width(), 3) for y in range(0, image.height(), 3)]
print(round(sum(pixel != background for pixel in pixels) / len(pixels), 3))
}
    exec $::python -c $code $path
}

proc pictures {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]
}

# Sample cells
# The top cell holds nothing but a reference, so its picture shows metal only if the hierarchy is drawn.
set cells [file join $scratch cells]
file mkdir $cells
set unit [write_gds [file join $cells unit.gds] {unit {{box 68 20 0 0 4000 3000} {box 66 20 500 500 1500 2500}}}]
set top [write_gds [file join $cells top.gds] {top {{ref unit 0 0}}}]
set copy [write_gds [file join $cells copy.gds] {copy {{ref unit 0 0}} unit {{box 68 20 0 0 4000 3000}}}]
set empty [write_gds [file join $cells empty.gds] {empty {}}]
set pair [write_gds [file join $cells pair.gds] {left {{box 68 20 0 0 1000 1000}} right {{box 68 20 0 0 1000 1000}}}]
set garbled [file join $cells garbled.gds]
set handle [open $garbled w]
puts $handle "not a stream file"
close $handle

test picture-cell "one picture per file, with the referenced cell drawn in" -constraints klayout -body {
    set output [file join $scratch cell]
    set result [picture $output [list $top $unit]]
    list [lindex $result 0] [pictures $output] [expr {[covered [file join $output top.png]] > 0.1}]
} -result {0 {top.png unit.png} 1}

test picture-order "the definition may come before the reference" -constraints klayout -body {
    set output [file join $scratch order]
    set result [picture $output [list $unit $top]]
    list [lindex $result 0] [pictures $output] [expr {[covered [file join $output top.png]] > 0.1}]
} -result {0 {top.png unit.png} 1}

test picture-missing-gds "a missing GDS fails and writes no picture" -constraints klayout -body {
    set output [file join $scratch missing]
    lassign [picture $output [list $unit [file join $cells nothing.gds]]] status message
    list [expr {$status != 0}] [string match "*no GDS*nothing.gds*" $message] [pictures $output]
} -result {1 1 {}}

test picture-undefined-cell "a reference to a cell no file defines fails" -constraints klayout -body {
    set output [file join $scratch undefined]
    lassign [picture $output [list $top]] status message
    list [expr {$status != 0}] [string match "*cell unit referenced in*top.gds*" $message] [pictures $output]
} -result {1 1 {}}

test picture-defined-twice "a cell defined in two files fails" -constraints klayout -body {
    set output [file join $scratch twice]
    lassign [picture $output [list $copy $unit]] status message
    list [expr {$status != 0}] [string match "*cell unit is defined in both*" $message] [pictures $output]
} -result {1 1 {}}

test picture-garbled "a file that is not GDS fails" -constraints klayout -body {
    set output [file join $scratch garbled]
    lassign [picture $output [list $garbled]] status message
    list [expr {$status != 0}] [string match "*can't read*garbled.gds*" $message] [pictures $output]
} -result {1 1 {}}

test picture-empty "a cell that draws nothing fails before any picture is written" -constraints klayout -body {
    set output [file join $scratch empty]
    lassign [picture $output [list $unit $empty]] status message
    list [expr {$status != 0}] [string match "*cell empty of*empty.gds draws nothing*" $message] [pictures $output]
} -result {1 1 {}}

test picture-two-tops "a file with two top cells fails" -constraints klayout -body {
    set output [file join $scratch tops]
    lassign [picture $output [list $pair]] status message
    list [expr {$status != 0}] [string match "*pair.gds must hold one top cell, found left right*" $message] [pictures $output]
} -result {1 1 {}}

test picture-no-layers "a missing layer properties file fails" -constraints klayout -body {
    set output [file join $scratch layers]
    lassign [picture $output [list $unit] [file join $scratch no_pdk]] status message
    list [expr {$status != 0}] [string match "*no layer properties file*" $message] [pictures $output]
} -result {1 1 {}}

test picture-unwritable "an output that is a plain file fails" -constraints klayout -body {
    set output [file join $scratch plain]
    close [open $output w]
    lassign [picture $output [list $unit]] status message
    list [expr {$status != 0}] [string match "*can't make*" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
