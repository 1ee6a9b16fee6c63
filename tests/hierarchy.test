# Ring and dummy check over cells that use other cells
source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases hierarchy]

# Ring of four ptap sides around 0..1000 x 0..600, in 5 nm units
proc ring_cell {folder name {sides {bottom top left right}}} {
    set all [dict create \
        bottom {-58 -58 1058 0} top {-58 600 1058 658} \
        left {-58 0 0 600} right {1000 0 1058 600}]
    set rects [lmap side $sides {dict get $all $side}]
    write_mag [file join $folder $name.mag] [dict create psubdiff $rects] {{comment 0 0 1000 600 nakprim_ring}}
}

# A cell of uses, each {cell instance x y}, in Magic's order, and paint of its own
proc top_cell {folder name uses {sections {}} {labels {}}} {
    set path [write_mag [file join $folder $name.mag] $sections $labels]
    set blocks ""
    foreach use $uses {
        lassign $use cell instance x y
        append blocks "use $cell  $instance\ntimestamp 0\ntransform 1 0 $x 0 1 $y\nbox -58 -58 1058 658\n"
    }
    write_file $path [string map [list "<< labels >>\n" "$blocks<< labels >>\n"] [read_file $path]]
}

# A fresh folder for one test
proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

proc findings {path} {
    join [dict get [nakprim::check_layout $path] findings] \n
}

# The top cell's text with one line replaced
proc edited_top {name old new} {
    set folder [folder $name]
    ring_cell $folder good
    set path [top_cell $folder top {{good good_0 0 0} {good good_1 2000 0}}]
    set text [read_file $path]
    if {[string first $old $text] < 0} {
        error "edited_top: no '$old' in the top cell"
    }
    write_file $path [string map [list $old $new] $text]
}

# Reading use blocks
test use-read "read_mag returns each use's cell, instance and transform" -body {
    lmap use [dict get [nakprim::read_mag [file join $cases two_rings.mag]] uses] {
        dict filter $use key cell instance transform
    }
} -result {{cell ring_ntap instance ring_ntap_0 transform {1 0 2047.0 0 1 4047.0}} {cell ring_ptap instance ring_ptap_0 transform {1 0 29.0 0 1 29.0}}}

test use-scale "a use's offset is scaled by magscale like the paint" -body {
    set folder [folder scale]
    ring_cell $folder good
    dict get [lindex [dict get [nakprim::read_mag [top_cell $folder top {{good good_0 400 -200}}]] uses] 0] transform
} -result {1 0 200.0 0 1 -100.0}

test use-orientations "rotated and mirrored transforms are read" -body {
    set folder [folder orientations]
    ring_cell $folder good
    set path [top_cell $folder top {{good good_0 0 0}}]
    set text [read_file $path]
    lmap matrix {{0 -1 1 0} {-1 0 0 1} {0 1 1 0} {-1 0 0 -1}} {
        lassign $matrix a b d e
        write_file $path [string map [list "transform 1 0 0 0 1 0" "transform $a $b 0 $d $e 0"] $text]
        lrange [dict get [lindex [dict get [nakprim::read_mag $path] uses] 0] transform] 0 1
    }
} -result {{0 -1} {-1 0} {0 1} {-1 0}}

# Garbled use blocks
test use-transform-five "a transform with five numbers fails" -body {
    findings [edited_top transform_five "transform 1 0 2000 0 1 0" "transform 1 0 2000 0 1"]
} -returnCodes error -match glob -result "*garbled transform 'transform 1 0 2000 0 1', not six integers in the use block of good_1"

test use-transform-seven "a transform with seven numbers fails" -body {
    findings [edited_top transform_seven "transform 1 0 2000 0 1 0" "transform 1 0 2000 0 1 0 0"]
} -returnCodes error -match glob -result "*garbled transform*"

test use-transform-scaled "a transform that scales fails" -body {
    findings [edited_top transform_scaled "transform 1 0 2000 0 1 0" "transform 2 0 2000 0 1 0"]
} -returnCodes error -match glob -result "*is no rotation or mirror*"

test use-transform-sheared "a transform that shears fails" -body {
    findings [edited_top transform_sheared "transform 1 0 2000 0 1 0" "transform 1 1 2000 0 1 0"]
} -returnCodes error -match glob -result "*is no rotation or mirror*"

test use-box-three "a box with three numbers fails" -body {
    findings [edited_top box_three "transform 1 0 2000 0 1 0\nbox -58 -58 1058 658" "transform 1 0 2000 0 1 0\nbox -58 -58 1058"]
} -returnCodes error -match glob -result "*garbled box 'box -58 -58 1058', not four integers*"

test use-no-transform "a use block without its transform fails" -body {
    findings [edited_top no_transform "transform 1 0 2000 0 1 0\n" ""]
} -returnCodes error -match glob -result "*box before the transform in the use block of good_1"

test use-no-box "a use block without its box fails" -body {
    findings [edited_top no_box "transform 1 0 2000 0 1 0\nbox -58 -58 1058 658\n" "transform 1 0 2000 0 1 0\n"]
} -returnCodes error -match glob -result "*the use block of good_1 is cut short by '<< labels >>'"

test use-two-transforms "a use block with two transforms fails" -body {
    findings [edited_top two_transforms "transform 1 0 2000 0 1 0\n" "transform 1 0 2000 0 1 0\ntransform 1 0 2000 0 1 0\n"]
} -returnCodes error -match glob -result "*second transform in the use block of good_1"

test use-stray-transform "a transform outside a use block fails" -body {
    findings [edited_top stray_transform "<< labels >>" "transform 1 0 0 0 1 0\n<< labels >>"]
} -returnCodes error -match glob -result "*unparsed line 'transform 1 0 0 0 1 0'"

test use-with-path "a use naming a path of its own fails" -body {
    findings [edited_top with_path "use good  good_1" "use good  good_1 /elsewhere"]
} -returnCodes error -match glob -result "*unparsed line 'use good  good_1 /elsewhere'"

test use-array "an arrayed use fails, the check reads no arrays" -body {
    findings [edited_top array "use good  good_1\n" "use good  good_1\narray 0 1 1200 0 0 0\n"]
} -returnCodes error -match glob -result "*cut short by 'array 0 1 1200 0 0 0'"

test use-twice "two uses of one instance name fail" -body {
    findings [edited_top instance_twice "use good  good_1" "use good  good_0"]
} -returnCodes error -match glob -result "*instance name good_0 is used twice"

test use-cut-short "a file ending inside a use block fails" -body {
    set path [edited_top cut_short "box -58 -58 1058 658\n<< labels >>" ""]
    set text [read_file $path]
    findings [write_file $path [string range $text 0 [string first "<< end >>" $text]-1]]
} -returnCodes error -match glob -result "*the use block of good_1 has no box, the file is cut short"

test use-rect-after "a rect after a use block, outside a layer section, fails" -body {
    findings [edited_top rect_after "<< labels >>" "rect 0 0 10 10\n<< labels >>"]
} -returnCodes error -match glob -result "*rect outside a layer section"

# Following the uses
test top-two-good "a top cell using two good subcells passes" -body {
    set result [nakprim::check_layout [file join $cases two_rings.mag]]
    list [dict get $result findings] [dict get $result subcells]
} -result {{} {ring_ntap ring_ptap}}

test top-open-subcell "a top cell whose subcell's ring is open fails, naming the subcell" -body {
    set folder [folder open_subcell]
    ring_cell $folder good
    ring_cell $folder open_ring {bottom top right}
    findings [top_cell $folder top {{good good_0 0 0} {open_ring open_ring_0 2000 0}}]
} -match glob -result "top uses open_ring (open_ring_0): open_ring: the ring around*is open near*"

test top-open-both-instances "a failing subcell used twice is reported once with both instances" -body {
    set folder [folder open_twice]
    ring_cell $folder open_ring {bottom top right}
    set lines [split [findings [top_cell $folder top {{open_ring left 0 0} {open_ring right 2000 0}}]] \n]
    list [llength $lines] [string match "top uses open_ring (left, right): *" [lindex $lines 0]]
} -result {1 1}

test top-nested "a ring open two levels down names the chain" -body {
    set folder [folder nested]
    ring_cell $folder open_ring {bottom top left}
    top_cell $folder middle {{open_ring open_ring_0 0 0}}
    set result [nakprim::check_layout [top_cell $folder top {{middle middle_0 0 0}}]]
    list [dict get $result subcells] [string match "top uses middle (middle_0): middle uses open_ring (open_ring_0): open_ring: the ring*open near*" \
        [lindex [dict get $result findings] 0]]
} -result {{middle open_ring} 1}

test top-missing "a use of a missing file fails, naming the file and the parent" -body {
    set folder [folder missing]
    ring_cell $folder good
    findings [top_cell $folder top {{good good_0 0 0} {absent absent_0 2000 0}}]
} -result "top uses absent (absent_0), but its file [file join $scratch missing absent.mag] does not exist"

test top-garbled-subcell "a subcell that can't be read fails its parent" -body {
    set folder [folder garbled_subcell]
    set path [ring_cell $folder garbled]
    write_file $path [string map {"<< labels >>" "rect 1 2 three 4\n<< labels >>"} [read_file $path]]
    findings [top_cell $folder top {{garbled garbled_0 0 0}}]
} -match glob -result "top uses garbled (garbled_0), which can't be read: *unparsed line 'rect 1 2 three 4'"

test top-cycle-self "a cell using itself fails" -body {
    set folder [folder cycle_self]
    findings [top_cell $folder loop {{loop loop_0 0 0}}]
} -result "loop uses loop (loop_0), which closes a cycle of uses loop -> loop"

test top-cycle-two "two cells using each other fail, from either end" -body {
    set folder [folder cycle_two]
    top_cell $folder first {{second second_0 0 0}}
    top_cell $folder second {{first first_0 0 0}}
    list [findings [file join $folder first.mag]] [findings [file join $folder second.mag]]
} -result {{first uses second (second_0): second uses first (first_0), which closes a cycle of uses first -> second -> first} {second uses first (first_0): first uses second (second_0), which closes a cycle of uses second -> first -> second}}

test top-own-gate "a top cell painting its own gate outside any ring fails" -body {
    set folder [folder own_gate]
    ring_cell $folder good
    findings [top_cell $folder top {{good good_0 0 0}} [dict create nmoslvt {{1200 0 1230 200}} metal2 {{0 0 100 100}}]]
} -result "top: 1 gate rectangles, the first at (6.000, 0.000) um, lie in no guard ring, so no matched row checks them"

test top-own-metal "a top cell of uses, metal and vias passes" -body {
    set folder [folder own_metal]
    ring_cell $folder good
    findings [top_cell $folder top {{good good_0 0 0}} [dict create metal3 {{0 0 100 100}} via2 {{100 0 200 100}}]]
} -result {}

test top-no-subcell "a cell of metal alone, with no use and no marker, still fails" -body {
    set folder [folder no_subcell]
    findings [top_cell $folder top {} [dict create metal3 {{0 0 100 100}}]]
} -match glob -result "*no nakprim marker and no subcell*"

# Reading each file once
proc count_read {command operation} {
    incr ::reads([file tail [lindex $command 1]])
}

test read-once "a subcell used twice and by another subcell is read once" -body {
    set folder [folder read_once]
    ring_cell $folder good
    top_cell $folder middle {{good good_0 0 0}}
    top_cell $folder top {{good good_0 0 0} {good good_1 2000 0} {middle middle_0 0 2000}}
    array unset ::reads
    trace add execution ::nakprim::read_text enter count_read
    set cache [dict create]
    set result [nakprim::check_layout [file join $folder top.mag] cache]
    foreach name {good middle top} {
        nakprim::check_layout [file join $folder $name.mag] cache
    }
    trace remove execution ::nakprim::read_text enter count_read
    list [dict get $result findings] [dict get $result subcells] [lsort -stride 2 [array get ::reads]]
} -result {{} {good middle} {good.mag 1 middle.mag 1 top.mag 1}}

test read-cached-error "a layout that can't be read fails again from the cache" -body {
    set folder [folder cached_error]
    set path [ring_cell $folder garbled]
    write_file $path [string map {"<< labels >>" "rect 1 2 three 4\n<< labels >>"} [read_file $path]]
    top_cell $folder top {{garbled garbled_0 0 0}}
    set cache [dict create]
    nakprim::check_layout [file join $folder top.mag] cache
    nakprim::check_layout $path cache
} -returnCodes error -match glob -result "*unparsed line 'rect 1 2 three 4'"

# Command line, as make check runs it
test script-top "the check script names the subcells of a top cell" -body {
    set build [folder build_top]
    file mkdir [file join $build mag] [file join $build pex]
    foreach name {two_rings ring_ptap ring_ntap} {
        file copy [file join $cases $name.mag] [file join $build mag $name.mag]
    }
    write_file [file join $build pex nakprim_two_rings.spice] "* extracted view\n"
    set output [exec [info nameofexecutable] [file join $root scripts check.tcl] $build]
    lsearch -inline -all [split $output \n] "check: two_rings:*"
} -result {{check: two_rings: 2 subcells checked and passed, 0 closed rings and 0 rows of its own}}

test script-missing "the check script fails on a top cell using a missing file" -body {
    set build [folder build_missing]
    file mkdir [file join $build mag]
    foreach name {two_rings ring_ptap} {
        file copy [file join $cases $name.mag] [file join $build mag $name.mag]
    }
    list [catch {exec [info nameofexecutable] [file join $root scripts check.tcl] $build} output] \
        [string match "*two_rings uses ring_ntap (ring_ntap_0), but its file *ring_ntap.mag does not exist*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
