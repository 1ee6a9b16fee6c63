# The comparison of the split extracted view with the flat one
source [file join [file dirname [info script]] common.tcl]
source [file join $root doc studies split_view.tcl]

proc values_file {name lines} {
    write_file [file join $::scratch $name.csv] [join [concat [list "row,where,value,unit,netlist"] $lines] \n]\n
}

test split-values-read "values are read by row and point, quoted points included" -body {
    nakprim::split::values [values_file read {{dc_gain,tt temp=27.0 vdd=0.9,101.5,dB,layout} {offset_sigma,"tt, sigma of 40 samples",1.77,mV,layout}}]
} -result {dc_gain {{tt temp=27.0 vdd=0.9} 101.5} offset_sigma {{tt, sigma of 40 samples} 1.77}}

test split-values-garbled "a value that is no number fails" -body {
    nakprim::split::values [values_file garbled {{dc_gain,tt,10l.5,dB,layout}}]
} -returnCodes error -match glob -result "*unparsed line 'dc_gain,tt,10l.5,dB,layout'"

test split-values-short "a line with a field missing fails" -body {
    nakprim::split::values [values_file short {{dc_gain,tt,101.5,dB}}]
} -returnCodes error -match glob -result "*unparsed line*"

test split-values-header "a file with another header fails" -body {
    write_file [file join $scratch header.csv] "row,value\ndc_gain,1\n"
    nakprim::split::values [file join $scratch header.csv]
} -returnCodes error -match glob -result "*unexpected header 'row,value'"

test split-values-missing "a missing values file fails with its name" -body {
    nakprim::split::values [file join $scratch none.csv]
} -returnCodes error -match glob -result "*none.csv: no such values file"

test split-compare-largest "the largest difference is found with the larger one first" -body {
    set flat {ugbw {a 100.0 b 200.0}}
    set split {ugbw {a 102.0 b 201.0}}
    dict get [nakprim::split::compare $split $flat] ugbw
} -result {difference 0.02 where a bound 0.01}

test split-compare-largest-last "the largest difference is found with the larger one last" -body {
    set flat {ugbw {a 200.0 b 100.0}}
    set split {ugbw {a 201.0 b 102.0}}
    dict get [nakprim::split::compare $split $flat] ugbw
} -result {difference 0.02 where b bound 0.01}

test split-compare-degrees "the phase margin is compared in degrees" -body {
    set difference [dict get [nakprim::split::compare {phase_margin {a 70.6}} {phase_margin {a 70.0}}] phase_margin difference]
    expr {abs($difference - 0.6) < 1e-9}
} -result 1

test split-compare-missing-row "a row that the split view lacks fails" -body {
    nakprim::split::compare {ugbw {a 1.0}} {ugbw {a 1.0} cmrr {a 90.0}}
} -returnCodes error -result "split: the split view has no row cmrr"

test split-compare-points "rows run at other points fail" -body {
    nakprim::split::compare {ugbw {a 1.0}} {ugbw {b 1.0}}
} -returnCodes error -result "split: the two views ran row ugbw at other points"

test split-report-miss "a row just past its bound is reported as not agreeing" -body {
    set flat {ugbw {{tt temp=27.0 vdd=0.9} 100.0} phase_margin {{tt temp=27.0 vdd=0.9} 70.0}}
    set split {ugbw {{tt temp=27.0 vdd=0.9} 101.01} phase_margin {{tt temp=27.0 vdd=0.9} 70.49}}
    set text [nakprim::split::report $split $flat [nakprim::split::compare $split $flat] test]
    list [regexp {\| ugbw \| 0.0101 \(relative\) \|[^\n]*\| no \|} $text] [regexp {\| phase_margin \| 0.49 \(deg\) \|[^\n]*\| yes \|} $text] \
        [string match "*1 rows do not agree.*" $text]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
