# Cell dict validation
source [file join [file dirname [info script]] common.tcl]

foreach key {primitive kit device pattern dummies ring lower upper} {
    test missing-composite-$key "composite without $key is refused" -body {
        refusal missing_$key [dict remove [base_composite] $key]
    } -match glob -result "*key '$key'*missing*"
}

foreach key {primitive kit ring width height} {
    test missing-ring-$key "ring without $key is refused" -body {
        refusal missing_ring_$key [dict remove [base_ring] $key]
    } -match glob -result "*key '$key'*missing*"
}

foreach key {w l fingers m nets} {
    test missing-lower-$key "lower device without $key is refused" -body {
        set cell [base_composite]
        dict unset cell lower $key
        refusal missing_lower_$key $cell
    } -match glob -result "*key 'lower.$key'*missing*"
}

test unknown-key "an unknown key is refused" -body {
    refusal unknown_key [dict merge [base_composite] {colour red}]
} -match glob -result "*key 'colour'*unknown*"

test pfet-l-under "pfet_01v8_lvt at L 0.34 um is refused" -body {
    set cell [dict merge [base_composite] {device pfet_01v8_lvt ring ntap}]
    dict set cell lower l 0.34
    refusal pfet_short $cell
} -match glob -result "*key 'lower.l'*under the minimum of 0.35*"

test pfet-l-minimum "pfet_01v8_lvt at L 0.35 um is accepted and drawn" -constraints magic -body {
    set cell [dict merge [base_composite] {device pfet_01v8_lvt ring ntap}]
    dict set cell lower l 0.35
    dict set cell upper l 0.35
    set build [file join $scratch minimum]
    file mkdir $build
    draw $build [cell_file pfet_minimum $cell]
    set layout [nakprim::read_mag [file join $build mag pfet_minimum.mag]]
    set lengths [lmap gate [dict get $layout rects pmoslvt] {
        format %.3f [expr {([lindex $gate 2] - [lindex $gate 0]) * [dict get $layout unit_um]}]
    }]
    list [file exists [file join $build gds pfet_minimum.gds]] [lsort -unique -real $lengths]
} -result {1 0.350}

test nfet-w-under "nfet_01v8_lvt under W 0.42 um is refused" -body {
    set cell [base_composite]
    dict set cell upper w 0.41
    refusal nfet_narrow $cell
} -match glob -result "*key 'upper.w'*under the minimum of 0.42*"

test nfet-w-minimum "nfet_01v8_lvt at W 0.42 um is accepted" -body {
    set cell [base_composite]
    dict set cell upper w 0.42
    refusal nfet_minimum $cell
} -result accepted

test off-grid "a length off the 5 nm grid is refused" -body {
    set cell [base_composite]
    dict set cell lower l 5.002
    refusal off_grid $cell
} -match glob -result "*key 'lower.l'*off the*grid*"

test unknown-device "an unknown device is refused" -body {
    refusal unknown_device [dict merge [base_composite] {device nfet_01v8_xyz}]
} -match glob -result "*key 'device'*unknown device*"

test unknown-kit "the kit name nokit is refused" -body {
    refusal nokit [dict merge [base_composite] {kit nokit}]
} -match glob -result "*key 'kit'*unknown kit 'nokit'*"

test unknown-kit-load "loading the kit nokit is refused" -body {
    nakprim::use_kit nokit
} -returnCodes error -match glob -result "*unknown kit 'nokit'*"

test no-dummies "a matched group with no dummies is refused" -body {
    refusal no_dummies [dict merge [base_composite] {dummies 0}]
} -match glob -result "*key 'dummies'*at least 1 dummy*"

test wrong-ring "an NMOS group in an n-well ring is refused" -body {
    refusal wrong_ring [dict merge [base_composite] {ring ntap}]
} -match glob -result "*key 'ring'*needs a ptap ring*"

test no-ring "an unknown ring type is refused" -body {
    refusal no_ring [dict merge [base_composite] {ring none}]
} -match glob -result "*key 'ring'*unknown ring type*"

test centroid-composite "a pattern the device count can't make is refused" -body {
    refusal centroid [dict merge [base_composite] {pattern common_centroid}]
} -match glob -result "*key 'pattern'*can't make common_centroid*"

test odd-fingers "an odd finger count, which leaves a drain at a row end, is refused" -body {
    set cell [base_composite]
    dict set cell upper fingers 3
    refusal odd $cell
} -match glob -result "*key 'upper.fingers'*even*"

test split-node "an internal node that is not shared is refused" -body {
    set cell [base_composite]
    dict set cell lower nets {d Y g G s S}
    refusal split $cell
} -match glob -result "*key 'nets'*internal node*"

test garbled "a dict file with unbalanced braces is refused" -body {
    set path [write_file [file join $scratch garbled.tcl] "primitive composite_pair\nlower \{w 4 l 5\n"]
    nakprim::read_cell $path
} -returnCodes error -match glob -result "*not a Tcl dict*"

test missing-file "a missing dict file is refused" -body {
    nakprim::read_cell [file join $scratch nothing.tcl]
} -returnCodes error -match glob -result "*no such cell file*"

test nothing-drawn "a refused dict draws nothing" -constraints magic -body {
    set build [file join $scratch refused]
    file mkdir $build
    draw $build [cell_file refused_draw [dict merge [base_composite] {dummies 0}]]
    glob -nocomplain -directory $build -type f */*
} -result {}

file delete -force $scratch
cleanupTests
