# Specification table against the locked limits file
source [file join [file dirname [info script]] common.tcl]
source [file join $root blocks opamp spec.tcl]

set locked [file join $root signoff opamp.limits.toml]

# A copy of the locked file with one change, and its differences from the table
proc changed {name map} {
    set path [write_file [file join $::scratch $name.toml] [string map $map [read_file $::locked]]]
    nakprim::spec::compare $::nakprim::spec::rows [nakprim::spec::limit_rows [nakprim::spec::read_limits $path]]
}

test spec-table-locked "the table equals the specification's rows of the locked file" -body {
    nakprim::spec::compare $nakprim::spec::rows [nakprim::spec::limit_rows [nakprim::spec::read_limits $locked]]
} -result {}

test spec-targets-inside "every design target is inside the specification's limit" -body {
    set rows [nakprim::spec::limit_rows [nakprim::spec::read_limits $locked]]
    set outside {}
    dict for {name target} $nakprim::spec::targets {
        set found 0
        dict for {- row} $rows {
            if {[dict get $row figure] ne [dict get $target figure]} {
                continue
            }
            set found 1
            if {([dict exists $target min] && [dict get $target min] < [dict get $row min])
                || ([dict exists $target max] && [dict get $target max] > [dict get $row max])} {
                lappend outside $name
            }
        }
        if {!$found} {
            lappend outside "$name has no row"
        }
    }
    set outside
} -result {}

# Changed copies
test spec-limit-higher "a limit one unit higher is found" -body {
    changed higher {"min = 80\n" "min = 81\n"}
} -result {{dc_gain: the table has min 80 where the specification's is min 81}}

test spec-limit-lower "a limit one unit lower is found" -body {
    changed lower {"min = 80\n" "min = 79\n"}
} -result {{dc_gain: the table has min 80 where the specification's is min 79}}

test spec-row-missing "a row missing from the limits file is found" -body {
    set text [read_file $locked]
    set blocks [split [string map {"\n\n" \x00} $text] \x00]
    set kept [lsearch -all -inline -not -glob $blocks {*name = "cmrr"*}]
    set path [write_file [file join $scratch missing.toml] [join $kept "\n\n"]]
    nakprim::spec::compare $nakprim::spec::rows [nakprim::spec::limit_rows [nakprim::spec::read_limits $path]]
} -result {{cmrr: missing from the specification's rows}}

test spec-sense-swapped "a min written where max is locked is found" -body {
    changed swapped {"min = 80\n" "max = 80\n"}
} -result {{dc_gain: swapped sense, the table has min 80 where the specification's is max 80}}

set garbled_line [expr {[lsearch [split [read_file $locked] \n] "min = 80"] + 1}]
test spec-garbled "a garbled line is refused with its number" -body {
    changed garbled {"min = 80\n" "min 80\n"}
} -returnCodes error -match glob -result "*line $garbled_line: unparsed line 'min 80'*"

test spec-missing-file "a missing limits file is refused" -body {
    nakprim::spec::read_limits [file join $scratch nothing.toml]
} -returnCodes error -match glob -result "*no such limits file*"

file delete -force $scratch
cleanupTests
