# Ring and dummy check on built .mag files

namespace eval ::nakprim {
    variable size_limit 51200
    variable dummy_reach_um 1.0
}

# Magic layout reader
proc ::nakprim::read_mag {path} {
    set text [read_text $path layout]

    set scale 1.0
    set layer ""
    set rects [dict create]
    set labels {}
    set ended 0
    set number 0
    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic"} {
        error "nakprim: $path: not a Magic layout (no 'magic' header)"
    }
    foreach line $lines {
        incr number
        if {$ended && [string trim $line] ne ""} {
            error "nakprim: $path:$number: text after '<< end >>'"
        }
        switch -regexp -matchvar match -- $line {
            {^magic$} - {^tech \S+$} - {^timestamp \d+$} - {^port \d+ \S+$} - {^string .*$} - {^$} {}
            {^magscale (\d+) (\d+)$} {
                set scale [expr {double([lindex $match 1]) / [lindex $match 2]}]
            }
            {^<< end >>$} {
                set ended 1
            }
            {^<< (\S+) >>$} {
                set layer [lindex $match 1]
            }
            {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                if {$layer eq ""} {
                    error "nakprim: $path:$number: rect outside a layer section"
                }
                dict lappend rects $layer [lmap value [lrange $match 1 4] {expr {$value * $scale}}]
            }
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (.+)$} {
                lassign $match - type x1 y1 x2 y2 text
                lappend labels [list $type {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}] $text]
            }
            default {
                error "nakprim: $path:$number: unparsed line '$line'"
            }
        }
    }
    if {!$ended} {
        error "nakprim: $path: no '<< end >>' line, the file is cut short"
    }
    dict create rects $rects labels $labels \
        unit_um [expr {$::nakprim::kit::lambda_um}]
}

proc ::nakprim::layer_rects {layout layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $layout rects $layer]} {
            lappend found {*}[dict get $layout rects $layer]
        }
    }
    return $found
}

proc ::nakprim::markers {layout text} {
    set found {}
    foreach label [dict get $layout labels] {
        lassign $label type x1 y1 x2 y2 name
        if {$type eq "comment" && $name eq $text} {
            lappend found [list $x1 $y1 $x2 $y2]
        }
    }
    return $found
}

proc ::nakprim::place {layout x y} {
    set unit [dict get $layout unit_um]
    format "(%.3f, %.3f) um" [expr {$x * $unit}] [expr {$y * $unit}]
}

# Flood fill from a ring marker, walled by tap; an escape means a gap
proc ::nakprim::ring_gap {layout marker} {
    set walls [layer_rects $layout $::nakprim::kit::tap_layers]
    set all $walls
    foreach layer [dict keys [dict get $layout rects]] {
        lappend all {*}[dict get $layout rects $layer]
    }
    lappend all $marker
    lassign [lindex $all 0] dx1 dy1 dx2 dy2
    foreach rect $all {
        lassign $rect x1 y1 x2 y2
        set dx1 [expr {min($dx1, $x1)}]; set dy1 [expr {min($dy1, $y1)}]
        set dx2 [expr {max($dx2, $x2)}]; set dy2 [expr {max($dy2, $y2)}]
    }
    set xs [list [expr {$dx1 - 1}] [expr {$dx2 + 1}]]
    set ys [list [expr {$dy1 - 1}] [expr {$dy2 + 1}]]
    foreach rect [concat $walls [list $marker]] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    for {set i 0} {$i < $columns} {incr i} {
        dict set xindex [lindex $xs $i] $i
    }
    for {set j 0} {$j < $rows} {incr j} {
        dict set yindex [lindex $ys $j] $j
    }

    # Blocked cells
    array set blocked {}
    foreach rect $walls {
        lassign $rect x1 y1 x2 y2
        for {set i [dict get $xindex $x1]} {[lindex $xs $i] < $x2} {incr i} {
            for {set j [dict get $yindex $y1]} {[lindex $ys $j] < $y2} {incr j} {
                set blocked($i,$j) 1
            }
        }
    }

    # Seeds inside the marker
    lassign $marker mx1 my1 mx2 my2
    set queue {}
    array set parent {}
    for {set i [dict get $xindex $mx1]} {[lindex $xs $i] < $mx2} {incr i} {
        for {set j [dict get $yindex $my1]} {[lindex $ys $j] < $my2} {incr j} {
            if {![info exists blocked($i,$j)]} {
                lappend queue [list $i $j]
                set parent($i,$j) ""
            }
        }
    }
    if {![llength $queue]} {
        return ""
    }

    # Breadth-first fill
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            return [escape_place $layout $walls $xs $ys [array get parent] $i $j]
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {![info exists blocked($ni,$nj)] && ![info exists parent($ni,$nj)]} {
                set parent($ni,$nj) [list $i $j]
                lappend queue [list $ni $nj]
            }
        }
    }
    return ""
}

# The escape path's last cell inside the tap's extent is where the gap is.
proc ::nakprim::escape_place {layout walls xs ys parents i j} {
    array set parent $parents
    set tx1 inf; set ty1 inf; set tx2 -inf; set ty2 -inf
    foreach rect $walls {
        lassign $rect x1 y1 x2 y2
        set tx1 [expr {min($tx1, $x1)}]; set ty1 [expr {min($ty1, $y1)}]
        set tx2 [expr {max($tx2, $x2)}]; set ty2 [expr {max($ty2, $y2)}]
    }
    set cell [list $i $j]
    while {$cell ne ""} {
        lassign $cell i j
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
        if {$x > $tx1 && $x < $tx2 && $y > $ty1 && $y < $ty2} {
            return [place $layout $x $y]
        }
        set cell $parent($i,$j)
    }
    return "the ring's outside (no tap around it)"
}

proc ::nakprim::inside {inner outer} {
    lassign $inner a b c d
    lassign $outer x1 y1 x2 y2
    expr {$a >= $x1 && $b >= $y1 && $c <= $x2 && $d <= $y2}
}

# Every finding of one layout, as messages naming the place, with the
# number of rings and rows checked
proc ::nakprim::check_layout {path} {
    set layout [read_mag $path]
    set cell [file rootname [file tail $path]]
    set rings [markers $layout nakprim_ring]
    set rows [markers $layout nakprim_row]
    set reach [expr {$::nakprim::dummy_reach_um / [dict get $layout unit_um]}]
    set findings {}
    if {![llength $rings] && ![llength $rows]} {
        lappend findings "$cell: no nakprim marker, nothing to check"
    }

    # Rings
    foreach ring $rings {
        set gap [ring_gap $layout $ring]
        if {$gap ne ""} {
            lassign $ring x1 y1 x2 y2
            lappend findings "$cell: the ring around [place $layout $x1 $y1] to [place $layout $x2 $y2] is open near $gap"
        }
    }

    # Rows and their dummies
    set gates [layer_rects $layout $::nakprim::kit::gate_layers]
    foreach row $rows {
        lassign $row rx1 ry1 rx2 ry2
        set where "the row at [place $layout $rx1 $ry1]"
        if {![llength [lmap ring $rings {expr {[inside $row $ring] ? 1 : [continue]}}]]} {
            lappend findings "$cell: $where is in no guard ring"
        }
        set left 0
        set right 0
        foreach gate $gates {
            lassign $gate gx1 gy1 gx2 gy2
            if {$gy2 <= $ry1 || $gy1 >= $ry2} {
                continue
            }
            if {$gx2 <= $rx1 && $rx1 - $gx2 <= $reach} {
                set left 1
            }
            if {$gx1 >= $rx2 && $gx1 - $rx2 <= $reach} {
                set right 1
            }
        }
        if {!$left} {
            lappend findings "$cell: $where has no dummy finger at its left end"
        }
        if {!$right} {
            lappend findings "$cell: $where has no dummy finger at its right end"
        }
    }
    # Common centroids and arrays
    lappend findings {*}[centroid_findings $layout $cell]
    lappend findings {*}[array_findings $layout $cell]
    dict create findings $findings rings [llength $rings] rows [llength $rows]
}

# Centroid of each device's parts inside a centroid marker, weighted by area
proc ::nakprim::centroids {layout marker} {
    set sums [dict create]
    foreach label [dict get $layout labels] {
        lassign $label type x1 y1 x2 y2 text
        if {$type ne "comment" || ![regexp {^nakprim_part:([^:]+)} $text - device]} {
            continue
        }
        if {![inside [list $x1 $y1 $x2 $y2] $marker]} {
            continue
        }
        set area [expr {double($x2 - $x1) * ($y2 - $y1)}]
        if {![dict exists $sums $device]} {
            dict set sums $device {0.0 0.0 0.0}
        }
        lassign [dict get $sums $device] a sx sy
        dict set sums $device [list [expr {$a + $area}] \
            [expr {$sx + $area * ($x1 + $x2) / 2.0}] [expr {$sy + $area * ($y1 + $y2) / 2.0}]]
    }
    set centres [dict map {device sum} $sums {
        lassign $sum a sx sy
        list [expr {$sx / $a}] [expr {$sy / $a}]
    }]
    lsort -stride 2 -index 0 $centres
}

# Every device under a centroid marker must share one centre within a grid unit.
proc ::nakprim::centroid_findings {layout cell} {
    set unit [dict get $layout unit_um]
    set grid [expr {[dict get $::nakprim::kit::rules grid] / $unit}]
    set findings {}
    foreach marker [markers $layout nakprim_centroid] {
        set centres [centroids $layout $marker]
        if {[dict size $centres] < 2} {
            lappend findings "$cell: the centroid marker at [place $layout {*}[lrange $marker 0 1]] holds [dict size $centres] device, not two or more"
            continue
        }
        set names [dict keys $centres]
        lassign [dict get $centres [lindex $names 0]] x0 y0
        foreach name [lrange $names 1 end] {
            lassign [dict get $centres $name] x y
            set dx [expr {($x - $x0) * $unit}]
            set dy [expr {($y - $y0) * $unit}]
            if {abs($x - $x0) > $grid + 1e-9 || abs($y - $y0) > $grid + 1e-9} {
                lappend findings [format "%s: the centroids of %s and %s differ by (%.3f, %.3f) um, more than one grid unit" \
                    $cell [lindex $names 0] $name $dx $dy]
            }
        }
    }
    return $findings
}

proc ::nakprim::check_size {path} {
    variable size_limit
    if {![file exists $path]} {
        return "[file tail $path]: no such file"
    }
    set size [file size $path]
    if {$size > $size_limit} {
        return "[file tail $path]: $size bytes, over the 50 KB limit ($size_limit bytes)"
    }
    return ""
}
