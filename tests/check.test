# Ring and dummy check
source [file join [file dirname [info script]] common.tcl]

# Ring of four tap sides around 0..1000 x 0..600, in 5 nm units
proc ring_sides {} {
    dict create \
        bottom {-58 -58 1058 0} top {-58 600 1058 658} \
        left {-58 0 0 600} right {1000 0 1058 600}
}

proc ring_layout {name sides {extra {}}} {
    set rects [dict values $sides]
    set sections [dict merge [dict create psubdiff $rects] $extra]
    write_mag [file join $::scratch $name.mag] $sections {{comment 0 0 1000 600 nakprim_ring}}
}

# A row of active fingers from x 400 to 600, dummies at 300 and 660
proc row_layout {name gates} {
    write_mag [file join $::scratch $name.mag] \
        [dict create psubdiff [dict values [ring_sides]] nmoslvt $gates ndiff {{260 200 720 400}}] \
        {{comment 0 0 1000 600 nakprim_ring} {comment 400 200 600 400 nakprim_row}}
}

proc findings {path} {
    join [dict get [nakprim::check_layout $path] findings] \n
}

set row_gates {{300 200 330 400} {400 200 430 400} {570 200 600 400} {660 200 690 400}}

test ring-closed "a closed ring passes" -body {
    findings [ring_layout closed [ring_sides]]
} -result {}

foreach side {bottom top left right} {
    test ring-open-$side "a ring without its $side side fails" -body {
        findings [ring_layout no_$side [dict remove [ring_sides] $side]]
    } -match glob -result "*ring around*is open near*"
}

test ring-gap-one-unit "a gap of one grid unit fails" -body {
    set sides [ring_sides]
    dict set sides right {1000 0 1058 599}
    findings [ring_layout gap $sides]
} -match glob -result "*is open near (5.1*, 2.99*) um*"

test ring-gap-place "the place named is at the gap, on the left side" -body {
    set sides [ring_sides]
    dict set sides left {-58 0 0 280}
    dict set sides left_top {-58 320 0 600}
    findings [ring_layout gap_left $sides]
} -match glob -result "*open near (-0.1*, 1.5*) um*"

test ring-contacts "tap split into diffusion and contact tiles still closes" -body {
    set sides [ring_sides]
    dict set sides bottom {-58 -58 500 0}
    dict set sides bottom_right {534 -58 1058 0}
    findings [ring_layout split $sides [dict create psubdiffcont {{500 -58 534 0}}]]
} -result {}

# Rings of one tap type only
test ring-mixed-side "a ptap ring whose bottom side ends in ntap fails" -body {
    set sides [ring_sides]
    dict set sides bottom {-58 -58 500 0}
    findings [ring_layout split_mixed $sides [dict create psubdiffcont {{500 -58 534 0}} nsubdiff {{534 -58 1058 0}}]]
} -match glob -result "*split_mixed: the ring around*is of mixed tap, it closes only with ptap and ntap together"

test ring-mixed-unit "a ptap ring with one grid unit of ntap in its right side fails" -body {
    set sides [ring_sides]
    dict set sides right {1000 0 1058 299}
    dict set sides right_top {1000 300 1058 600}
    findings [ring_layout unit_mixed $sides [dict create nsubdiff {{1000 299 1058 300}}]]
} -match glob -result "*is of mixed tap, it closes only with ptap and ntap together"

test ring-mixed-halves "a ring of a ptap half and an ntap half fails" -body {
    set sides [ring_sides]
    set ntap [list [dict get $sides right] [dict get $sides top]]
    findings [ring_layout halves [dict remove $sides right top] [dict create nsubdiff $ntap]]
} -match glob -result "*is of mixed tap, it closes only with ptap and ntap together"

test ring-mixed-open "a mixed ring with a gap is reported open" -body {
    set sides [ring_sides]
    set ntap [list [dict get $sides right] {-58 600 900 658}]
    findings [ring_layout halves_open [dict remove $sides right top] [dict create nsubdiff $ntap]]
} -match glob -result "*is of mixed tap and open near (4.7*, 3.1*) um"

test ring-ntap "a closed ntap ring passes" -body {
    write_mag [file join $scratch ntap.mag] [dict create nsubdiff [dict values [ring_sides]]] \
        {{comment 0 0 1000 600 nakprim_ring}}
    findings [file join $scratch ntap.mag]
} -result {}

test ring-ptap-stray-ntap "a closed ptap ring with a stray ntap piece passes" -body {
    findings [ring_layout stray_ntap [ring_sides] [dict create nsubdiff {{1200 0 1300 100}}]]
} -result {}

test ring-ntap-stray-ptap "a closed ntap ring with a stray ptap piece passes" -body {
    write_mag [file join $scratch stray_ptap.mag] \
        [dict create nsubdiff [dict values [ring_sides]] psubdiff {{1200 0 1300 100}}] \
        {{comment 0 0 1000 600 nakprim_ring}}
    findings [file join $scratch stray_ptap.mag]
} -result {}

test ring-no-tap "a ring marker with no tap at all fails" -body {
    findings [write_mag [file join $scratch no_tap.mag] [dict create metal1 {{0 0 10 10}}] \
        {{comment 0 0 1000 600 nakprim_ring}}]
} -match glob -result "*ring around*has no tap, so it is open"

test row-with-dummies "a row with a dummy at each end passes" -body {
    findings [row_layout row $row_gates]
} -result {}

test row-no-left-dummy "a row missing its left dummy fails" -body {
    findings [row_layout row_left [lrange $row_gates 1 end]]
} -match glob -result "*row at (2.000, 1.000) um has no dummy finger at its left end"

test row-no-right-dummy "a row missing its right dummy fails" -body {
    findings [row_layout row_right [lrange $row_gates 0 end-1]]
} -match glob -result "*row at (2.000, 1.000) um has no dummy finger at its right end"

test row-far-finger "a finger far beyond the row end is no dummy" -body {
    findings [row_layout row_far [list {*}[lrange $row_gates 0 end-1] {900 200 930 400}]]
} -match glob -result "*no dummy finger at its right end"

test row-dummy-at-reach "a dummy 1 um beyond the last active finger counts" -body {
    findings [row_layout row_reach [list {*}[lrange $row_gates 0 end-1] {800 200 830 400}]]
} -result {}

test row-dummy-past-reach "a dummy one grid unit past 1 um does not count" -body {
    findings [row_layout row_past [list {*}[lrange $row_gates 0 end-1] {801 200 831 400}]]
} -match glob -result "*no dummy finger at its right end"

test row-without-ring "a row outside any ring fails" -body {
    set path [write_mag [file join $scratch bare_row.mag] [dict create nmoslvt $row_gates] {{comment 400 200 600 400 nakprim_row}}]
    findings $path
} -match glob -result "*is in no guard ring*"

test gate-outside-ring "a gate beside a closed ring fails" -body {
    findings [row_layout row_stray [list {*}$row_gates {1200 200 1230 400}]]
} -match glob -result "row_stray: 1 gate rectangles, the first at (6.000, 1.000) um, lie in no guard ring*"

test gate-across-ring "a gate reaching one grid unit past the ring marker fails" -body {
    findings [row_layout row_across [list {*}[lrange $row_gates 0 end-1] {660 200 690 601}]]
} -match glob -result "*1 gate rectangles, the first at (3.300, 1.000) um, lie in no guard ring*"

test no-marker "a layout with no marker fails" -body {
    findings [write_mag [file join $scratch bare.mag] [dict create metal1 {{0 0 10 10}}] {}]
} -match glob -result "*no nakprim marker*"

test missing-layout "a missing layout fails" -body {
    findings [file join $scratch nothing.mag]
} -returnCodes error -match glob -result "*no such layout*"

test garbled-line "a .mag with an unparsed line fails" -body {
    set path [ring_layout garbled [ring_sides]]
    set text [string map {"<< labels >>" "rect 1 2 three 4\n<< labels >>"} [read_file $path]]
    findings [write_file $path $text]
} -returnCodes error -match glob -result "*unparsed line 'rect 1 2 three 4'*"

test cut-short "a .mag cut short fails" -body {
    set path [ring_layout short [ring_sides]]
    set text [string map {"<< end >>\n" ""} [read_file $path]]
    findings [write_file $path $text]
} -returnCodes error -match glob -result "*cut short*"

test not-magic "a file that is not a Magic layout fails" -body {
    findings [write_file [file join $scratch text.mag] "hello\n"]
} -returnCodes error -match glob -result "*not a Magic layout*"

test size-limit "a built file of 50 KB passes" -body {
    nakprim::check_size [write_file [file join $scratch fifty.gds] [string repeat x 51200]]
} -result {}

test size-over "a built file one byte over 50 KB fails" -body {
    nakprim::check_size [write_file [file join $scratch over.gds] [string repeat x 51201]]
} -match glob -result "*51201 bytes, over the 50 KB limit*"

test size-missing "a missing built file fails" -body {
    nakprim::check_size [file join $scratch none.gds]
} -match glob -result "*no such file*"

test includes-present "an extracted view whose parts are all beside it passes" -body {
    set folder [file join $scratch pex_whole]
    file mkdir $folder
    write_file [file join $folder part.spice] ".subckt part A\n.ends part\n"
    nakprim::check_includes [write_file [file join $folder top.spice] ".include part.spice\n.subckt top A\nx1 A part\n.ends top\n"]
} -result {}

test includes-missing "an extracted view that includes a missing part fails" -body {
    set folder [file join $scratch pex_missing]
    file mkdir $folder
    nakprim::check_includes [write_file [file join $folder top.spice] ".include part.spice\n.subckt top A\n.ends top\n"]
} -result {{top.spice: includes part.spice, which is missing}}

test includes-garbled "an .include line that can't be read fails" -body {
    nakprim::check_includes [write_file [file join $scratch garbled_top.spice] ".include\n"]
} -result {{garbled_top.spice: unparsed line '.include'}}

test includes-no-file "a missing extracted view fails" -body {
    nakprim::check_includes [file join $scratch none_top.spice]
} -result {{none_top.spice: no such file}}

# Command line, as make check runs it
test script-fails "the check script exits non-zero on an open ring" -body {
    set build [file join $scratch build_open]
    file mkdir [file join $build mag]
    ring_layout open_left [dict remove [ring_sides] left]
    file rename [file join $scratch open_left.mag] [file join $build mag open_left.mag]
    list [catch {exec [info nameofexecutable] [file join $root scripts check.tcl] $build} output] \
        [string match "*is open near*" $output]
} -result {1 1}

test script-empty "the check script fails on a build with no layout" -body {
    set build [file join $scratch build_empty]
    file mkdir [file join $build mag]
    catch {exec [info nameofexecutable] [file join $root scripts check.tcl] $build}
} -result 1

# A build with one closed ring, and an extracted view as given
proc pex_build {name files} {
    set build [file join $::scratch $name]
    file mkdir [file join $build mag] [file join $build pex]
    ring_layout $name [ring_sides]
    file rename [file join $::scratch $name.mag] [file join $build mag $name.mag]
    dict for {file text} $files {
        write_file [file join $build pex $file] $text
    }
    list [catch {exec [info nameofexecutable] [file join $::root scripts check.tcl] $build} output] $output
}

test script-pex-passes "the check script passes a closed ring and a whole extracted view" -body {
    lindex [pex_build build_pex_whole [dict create nakprim_cell.spice ".include nakprim_cell_devices_1.spice\n" \
        nakprim_cell_devices_1.spice "* part\n"]] 0
} -result 0

test script-pex-missing "the check script fails on a build with no extracted view" -body {
    lassign [pex_build build_pex_none {}] status output
    list $status [string match "*no extracted view*" $output]
} -result {1 1}

test script-pex-part-missing "the check script fails on an extracted view with a part missing" -body {
    lassign [pex_build build_pex_part [dict create nakprim_cell.spice ".include nakprim_cell_wiring_a.spice\n"]] status output
    list $status [string match "*includes nakprim_cell_wiring_a.spice, which is missing*" $output]
} -result {1 1}

test script-datasheet-size "the check script fails on a datasheet picture over 50 KB" -body {
    set build [file join $scratch build_pex_datasheet]
    file mkdir [file join $build datasheet]
    write_file [file join $build datasheet bode.png] [string repeat x 51201]
    lassign [pex_build build_pex_datasheet [dict create nakprim_cell.spice "* view\n"]] status output
    list $status [string match "*bode.png: 51201 bytes, over the 50 KB limit*" $output]
} -result {1 1}

test script-pex-size "the check script fails on an extracted part over 50 KB" -body {
    lassign [pex_build build_pex_big [dict create nakprim_cell.spice ".include nakprim_cell_wiring_a.spice\n" \
        nakprim_cell_wiring_a.spice [string repeat x 51201]]] status output
    list $status [string match "*nakprim_cell_wiring_a.spice: 51201 bytes, over the 50 KB limit*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
