# Planted faults: each patch applies to the tree and says what it is
source [file join [file dirname [info script]] common.tcl]

set patches [lsort [glob -nocomplain [file join $root tests faults *.patch]]]

test faults-present "the six faults of the specification have their patches" -body {
    lmap path $patches {file rootname [file tail $path]}
} -result {compensation_tenth input_upper_as_lower mirror_short pair_poly_spacing ring_segment_deleted}

foreach path $patches {
    set name [file rootname [file tail $path]]

    test faults-$name-applies "the patch $name applies to the tree as it is" -body {
        exec patch -p1 --fuzz 0 --dry-run --directory $root --input $path
    } -match glob -result "checking file *"

    test faults-$name-says "the patch $name begins by saying it is a deliberate test bug" -body {
        string match "Deliberate test bug:*" [read_file $path]
    } -result 1
}

test faults-stale "a patch whose context has gone fails to apply without fuzz" -body {
    set stale [write_file [file join $scratch stale.patch] "Deliberate test bug: stale\n\n--- a/blocks/opamp/placement.tcl\n+++ b/blocks/opamp/placement.tcl\n@@ -1,3 +1,4 @@\n no such line\n+added\n another line\n last line\n"]
    catch {exec patch -p1 --fuzz 0 --dry-run --directory $root --input $stale} message
    string match "*FAILED*" $message
} -result 1

file delete -force $scratch
cleanupTests
