# Run every test file in a process of its own and sum the counts
set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

# Listed misses: failing cases kept in, which do not fail the run
set misses [dict create]
set path [file join $here misses.txt]
if {[file exists $path]} {
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line - name reason]} {
            dict set misses $name $reason
        }
    }
    close $handle
}

set passed 0
set failed 0
set missed {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test file found"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    set status [catch {exec $tclsh $file 2>@1} output]
    puts $output
    set counted [regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total pass skip fail]
    if {!$counted} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped, counted as failures"
    }
    incr passed $pass
    set file_failed [expr {$fail + $skip}]
    foreach {- name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {[dict exists $misses $name]} {
            lappend missed "$name: [dict get $misses $name]"
            incr file_failed -1
        }
    }
    incr failed $file_failed
}

foreach line $missed {
    puts "listed miss, $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
