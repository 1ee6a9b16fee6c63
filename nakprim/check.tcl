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
    set uses {}
    set use ""
    set ended 0
    set number 0
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "nakprim: $path: not a Magic layout (no 'magic' header)"
    }
    foreach line $lines {
        incr number
        if {$ended && [string trim $line] ne ""} {
            error "nakprim: $path:$number: text after '<< end >>'"
        }

        # Use blocks
        if {$use ne ""} {
            set step [use_step $use $line $scale]
            if {$step eq ""} {
                error "nakprim: $path:$number: the use block of [dict get $use instance] is cut short by '$line'"
            }
            if {[dict exists $step error]} {
                error "nakprim: $path:$number: [dict get $step error] in the use block of [dict get $use instance]"
            }
            set use $step
            if {[dict exists $use box]} {
                lappend uses [dict remove $use state]
                set use ""
            }
            continue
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
            {^use ([^\s/]+) +([^\s/]+)$} {
                lassign $match - cell instance
                if {$instance in [lmap used $uses {dict get $used instance}]} {
                    error "nakprim: $path:$number: instance name $instance is used twice"
                }
                set use [dict create cell $cell instance $instance state use]
                set layer ""
            }
            default {
                error "nakprim: $path:$number: unparsed line '$line'"
            }
        }
    }
    if {$use ne ""} {
        error "nakprim: $path: the use block of [dict get $use instance] has no box, the file is cut short"
    }
    if {!$ended} {
        error "nakprim: $path: no '<< end >>' line, the file is cut short"
    }
    dict create rects $rects labels $labels uses $uses \
        unit_um [expr {$::nakprim::kit::lambda_um}]
}

# One line of a use block gives the block grown by it, a dict with an error,
# or empty for a line that has no place in a use block. Magic writes use,
# timestamp, transform and box in this order, and the reader takes no other.
proc ::nakprim::use_step {use line scale} {
    set state [dict get $use state]
    set number {(-?\d+)}
    if {[regexp {^timestamp \d+$} $line]} {
        if {$state ne "use"} {
            return {error "timestamp out of place"}
        }
        return [dict replace $use state timestamp]
    }
    if {[regexp {^transform( |$)} $line]} {
        if {$state ni {use timestamp}} {
            return {error "second transform"}
        }
        if {![regexp "^transform [join [lrepeat 6 $number] { }]\$" $line - a b c d e f]} {
            return [list error "garbled transform '$line', not six integers"]
        }
        if {![manhattan $a $b $d $e]} {
            return [list error "transform '$line' is no rotation or mirror"]
        }
        return [dict replace $use state transform \
            transform [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]]
    }
    if {[regexp {^box( |$)} $line]} {
        if {$state ne "transform"} {
            return {error "box before the transform"}
        }
        if {![regexp "^box [join [lrepeat 4 $number] { }]\$" $line - x1 y1 x2 y2]} {
            return [list error "garbled box '$line', not four integers"]
        }
        return [dict replace $use state box \
            box [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]]
    }
    return ""
}

# Magic transforms rotate by quarter turns and mirror, nothing else.
proc ::nakprim::manhattan {a b d e} {
    foreach value [list $a $b $d $e] {
        if {$value ni {-1 0 1}} {
            return 0
        }
    }
    expr {abs($a * $e - $b * $d) == 1 && $a * $b == 0 && $d * $e == 0}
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

# Tap layers by type, as the kit file gives them
proc ::nakprim::tap_types {} {
    set types $::nakprim::kit::tap_kinds
    foreach layer $::nakprim::kit::tap_layers {
        set kinds [dict keys [dict filter $types script {type layers} {expr {$layer in $layers}}]]
        if {[llength $kinds] != 1} {
            error "nakprim: tap layer $layer is of [llength $kinds] tap types in kit $::nakprim::kit_name, not one"
        }
    }
    return $types
}

# A ring closes on tap of one type. Fill from the marker walled by each type
# present, and if none closes, fill once more walled by both to tell a mixed
# ring from an open one.
proc ::nakprim::ring_finding {layout marker} {
    set gaps [dict create]
    dict for {type layers} [tap_types] {
        set walls [layer_rects $layout $layers]
        if {![llength $walls]} {
            continue
        }
        set gap [ring_gap $layout $marker $walls]
        if {$gap eq ""} {
            return ""
        }
        dict set gaps $type $gap
    }
    lassign $marker x1 y1 x2 y2
    set ring "the ring around [place $layout $x1 $y1] to [place $layout $x2 $y2]"
    if {[dict size $gaps] == 0} {
        return "$ring has no tap, so it is open"
    }
    if {[dict size $gaps] == 1} {
        return "$ring is open near [lindex [dict values $gaps] 0]"
    }
    set gap [ring_gap $layout $marker [layer_rects $layout $::nakprim::kit::tap_layers]]
    if {$gap eq ""} {
        return "$ring is of mixed tap, it closes only with ptap and ntap together"
    }
    return "$ring is of mixed tap and open near $gap"
}

# Flood fill from a ring marker, walled by tap; an escape means a gap
proc ::nakprim::ring_gap {layout marker walls} {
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

proc ::nakprim::inside_any {inner outers} {
    foreach outer $outers {
        if {[inside $inner $outer]} {
            return 1
        }
    }
    return 0
}

# Every finding of one layout and the cells it uses, as messages naming
# the place, with the number of rings and rows checked and the subcells.
# A cache variable shared between calls reads each file once.
proc ::nakprim::check_layout {path {cache_name ""}} {
    if {$cache_name eq ""} {
        set cache [dict create]
    } else {
        upvar 1 $cache_name cache
    }
    set result [check_cached $path cache {}]
    if {[dict exists $result error]} {
        error [dict get $result error]
    }
    return $result
}

# A layout that can't be read is cached with its error, so that it is read once.
proc ::nakprim::check_cached {path cache_name chain} {
    upvar 1 $cache_name cache
    set key [file normalize $path]
    if {![dict exists $cache $key]} {
        if {[catch {layout_findings $path cache $chain} result]} {
            set result [dict create error $result]
        }
        dict set cache $key $result
    }
    dict get $cache $key
}

# Subcells are looked up beside their parent, as Magic does. Their findings
# keep the subcell's own coordinates.
proc ::nakprim::subcell_findings {layout path cache_name chain} {
    upvar 1 $cache_name cache
    set cell [file rootname [file tail $path]]
    set folder [file dirname $path]
    set chain [list {*}$chain [file normalize $path]]
    set instances [dict create]
    foreach use [dict get $layout uses] {
        dict lappend instances [dict get $use cell] [dict get $use instance]
    }
    set findings {}
    set subcells {}
    dict for {name names} $instances {
        set child [file join $folder $name.mag]
        set who "$cell uses $name ([join $names {, }])"
        set index [lsearch -exact $chain [file normalize $child]]
        if {$index >= 0} {
            set loop [lmap step [lrange $chain $index end] {file rootname [file tail $step]}]
            lappend findings "$who, which closes a cycle of uses [join $loop { -> }] -> $name"
            continue
        }
        if {![file exists $child]} {
            lappend findings "$who, but its file $child does not exist"
            continue
        }
        set result [check_cached $child cache $chain]
        lappend subcells $name
        if {[dict exists $result error]} {
            lappend findings "$who, which can't be read: [dict get $result error]"
            continue
        }
        lappend subcells {*}[dict get $result subcells]
        foreach finding [dict get $result findings] {
            lappend findings "$who: $finding"
        }
    }
    dict create findings $findings subcells [lsort -unique $subcells]
}

proc ::nakprim::layout_findings {path cache_name chain} {
    upvar 1 $cache_name cache
    set layout [read_mag $path]
    set cell [file rootname [file tail $path]]
    set rings [markers $layout nakprim_ring]
    set rows [markers $layout nakprim_row]
    set reach [expr {$::nakprim::dummy_reach_um / [dict get $layout unit_um]}]
    set findings {}
    if {![llength $rings] && ![llength $rows] && ![llength [dict get $layout uses]]} {
        lappend findings "$cell: no nakprim marker and no subcell, nothing to check"
    }

    # Rings
    foreach ring $rings {
        set finding [ring_finding $layout $ring]
        if {$finding ne ""} {
            lappend findings "$cell: $finding"
        }
    }

    # Gates outside every ring
    set gates [layer_rects $layout $::nakprim::kit::gate_layers]
    set loose [lmap gate $gates {expr {[inside_any $gate $rings] ? [continue] : $gate}}]
    if {[llength $loose]} {
        lappend findings "$cell: [llength $loose] gate rectangles, the first at [place $layout {*}[lrange [lindex $loose 0] 0 1]], lie in no guard ring, so no matched row checks them"
    }

    # Rows and their dummies
    foreach row $rows {
        lassign $row rx1 ry1 rx2 ry2
        set where "the row at [place $layout $rx1 $ry1]"
        if {![inside_any $row $rings]} {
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

    # Subcells
    set below [subcell_findings $layout $path cache $chain]
    lappend findings {*}[dict get $below findings]
    dict create findings $findings rings [llength $rings] rows [llength $rows] \
        subcells [dict get $below subcells]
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

# Every file that an extracted view includes, found beside it
proc ::nakprim::check_includes {path} {
    if {![file exists $path]} {
        return [list "[file tail $path]: no such file"]
    }
    set findings {}
    foreach line [split [read_text $path "extracted view"] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line - included]} {
            if {![file exists [file join [file dirname $path] $included]]} {
                lappend findings "[file tail $path]: includes $included, which is missing"
            }
        } elseif {[regexp -nocase {^\s*\.include\M} $line]} {
            lappend findings "[file tail $path]: unparsed line '$line'"
        }
    }
    return $findings
}
