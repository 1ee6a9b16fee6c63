# Figures of merit against Table 2 of the paper
source [file join [file dirname [info script]] common.tcl]
source [file join $root blocks opamp fom.tcl]

# The table is Table 2 of "Gain and Bandwidth Enhancement in CMOS Low-Voltage
# Low-Power Operational Amplifiers", copied by tests/fixtures/copy_table.sh. A recomputed
# figure passes when it rounds to the printed one, that is when
# |computed - printed| <= half a unit of the printed last decimal, plus 1e-9.
# A figure whose inputs the table does not print fails, and so does a figure outside
# the tolerance. Such cases are listed in tests/misses.txt with their figures.
set fixture [file join $root tests fixtures paper_table2.txt]

# Printed figures
foreach column {proposed {[20]} {[21]} {[22]} {[23]}} {
    set slug [string map {[ "" ] ""} $column]
    foreach which {fom1 fom2} {
        test fom-table-$slug-$which "$which of column $column rounds to the printed one" -body {
            set table [nakprim::fom::read_table $fixture]
            nakprim::fom::verdict $table $column $which
        } -match glob -result "rounds to *"
    }
}

# Equations by hand
test fom-hand-fom1 "FOM1 of gain 100 dB, UGBW 200 kHz, 500 mV, 2 uW is 100 * 200 / (500 * 2) = 20" -body {
    nakprim::fom::fom1 100 200 500 2
} -result 20.0

test fom-hand-fom2 "FOM2 of 0.5 V/us, 10 pF, 2 uW is 0.5 * 10 / 2 = 2.5" -body {
    nakprim::fom::fom2 0.5 10 2
} -result 2.5

# Refused inputs
test fom-zero-power "a zero power is refused" -body {
    nakprim::fom::fom1 100 200 500 0
} -returnCodes error -match glob -result "*power (uW) 0 must be above zero*"

test fom-zero-power-fom2 "a zero power is refused by FOM2" -body {
    nakprim::fom::fom2 0.5 10 0
} -returnCodes error -match glob -result "*power (uW) 0 must be above zero*"

test fom-negative-supply "a negative supply is refused" -body {
    nakprim::fom::fom1 100 200 -500 2
} -returnCodes error -match glob -result "*supply (mV) -500 must be above zero*"

test fom-zero-supply "a zero supply is refused" -body {
    nakprim::fom::fom1 100 200 0 2
} -returnCodes error -match glob -result "*supply (mV) 0 must be above zero*"

test fom-not-number "a gain that is not a number is refused" -body {
    nakprim::fom::fom1 "100.3 @ 10 Hz" 200 500 2
} -returnCodes error -match glob -result "*gain (dB) '100.3 @ 10 Hz' is not a number*"

# Refused tables
test fom-garbled-row "a row with one cell too few is refused" -body {
    nakprim::fom::parse_table "\tproposed\t\[20\]\n<b>Gain (dB)</b>\t90.1\n"
} -returnCodes error -match glob -result "*row 2 has 2 cells, the header has 3*"

test fom-no-header "a table without its header is refused" -body {
    nakprim::fom::parse_table "<b>Gain (dB)</b>\t90.1\t101\n"
} -returnCodes error -match glob -result "*no header*"

test fom-empty-table "an empty table is refused" -body {
    nakprim::fom::parse_table "# Generated\n\n"
} -returnCodes error -match glob -result "*empty table*"

test fom-missing-file "a missing fixture file is refused" -body {
    nakprim::fom::read_table [file join $scratch nothing.txt]
} -returnCodes error -match glob -result "*no such table file*"

# Tolerance edges
test fom-tolerance-outside "a figure just past half a unit of 2.00 does not round to it" -body {
    list [nakprim::fom::rounds_to 2.0051 2.00] [nakprim::fom::rounds_to 1.9949 2.00]
} -result {0 0}

test fom-tolerance-inside "a figure just inside half a unit of 2.00 rounds to it" -body {
    list [nakprim::fom::rounds_to 2.0049 2.00] [nakprim::fom::rounds_to 1.9951 2.00]
} -result {1 1}

test fom-missing-cell "a cell of dashes or an empty cell reads as missing" -body {
    set table [nakprim::fom::read_table $fixture]
    list [nakprim::fom::recompute $table {[20]} fom2] [nakprim::fom::missing_inputs $table {[20]} fom2]
} -result {missing {{slew rate} load}}

file delete -force $scratch
cleanupTests
