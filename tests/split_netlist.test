# Splitting a flat extracted netlist into parts under a size limit
source [file join [file dirname [info script]] common.tcl]
source [file join $root scripts split_netlist.tcl]

set sample {* extracted
.subckt top VDD VSS A OUT
X0 out__a_5_6t1 A__label1xt2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=0 ps=0 w=5 l=1
X1 out__a_5_6t2 A__label1xt3 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=0 ps=0 w=5 l=1
X2 out__a_5_6t3 OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 A A__label1xt2 12.5
Rw1 A A__label1xt3 4.5
Rw2 OUT out__a_5_6n4 7.25
Rw3 out__a_5_6n4 out__a_5_6t1 2.0
Rw4 out__a_5_6n4 out__a_5_6t2 2.0
Rw5 out__a_5_6n4 out__a_5_6t3 1.0
Cw0 out__a_5_6n4 VSS 1.5e-15
Cw1 A__label1xt2 out__a_5_6t1 2e-16
Cw2 A VDD 3e-17
Cw3 VDD out__a_5_6t2 4e-17
.ends top
}

# Element lines of each part, by part name
proc part_lines {files} {
    set parts [dict create]
    dict for {file text} $files {
        set lines [lsearch -all -inline -regexp [split $text \n] {^[XRC]}]
        dict set parts [file rootname $file] $lines
    }
    return $parts
}

# Ports of a .subckt, continuation lines included
proc subckt_ports {text} {
    set words [regexp -all -inline {\S+} [regsub -all {\n\+} [lindex [regexp -inline {\.subckt[^\n]*(\n\+[^\n]*)*} $text] 0] { }]]
    lrange $words 2 end
}

test split-parts "the sample splits into one device part and one wiring part a net" -body {
    lsort [dict keys [split_netlist $sample 20000 sample]]
} -result {top.spice top_devices_1.spice top_wiring_a.spice top_wiring_out.spice top_wiring_vdd.spice}

test split-device-order "the devices keep their order, with short names for the pieces of a net" -body {
    dict get [part_lines [split_netlist $sample 20000 sample]] top_devices_1
} -result {{X0 out__t1 A__t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=0 ps=0 w=5 l=1} {X1 out__t2 A__t3 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=0 ps=0 w=5 l=1} {X2 out__t3 OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10}}

test split-every-element "every resistor and capacitor lands in exactly one part" -body {
    set found {}
    dict for {part lines} [part_lines [split_netlist $sample 20000 sample]] {
        if {![string match *_devices_* $part]} {
            lappend found {*}[lmap line $lines {lindex $line 0}]
        }
    }
    lsort $found
} -result {Cw0 Cw1 Cw2 Cw3 Rw0 Rw1 Rw2 Rw3 Rw4 Rw5}

test split-capacitor-net "a capacitor goes to the net of its first node" -body {
    set parts [part_lines [split_netlist $sample 20000 sample]]
    list [lsearch -inline [dict get $parts top_wiring_a] Cw1*] [dict get $parts top_wiring_vdd]
} -result {{Cw1 A__t2 out__t1 2e-16} {{Cw3 VDD out__t2 4e-17}}}

# out__t1 joins a device to OUT's wiring and to A's, out__n4 is inside OUT's wiring only
test split-ports "a node is a port where another part or the top uses it" -body {
    set files [split_netlist $sample 20000 sample]
    set ports [subckt_ports [dict get $files top_wiring_out.spice]]
    list [expr {"out__t1" in $ports}] [expr {"OUT" in $ports}] [expr {"out__n4" in $ports}] \
        [subckt_ports [dict get $files top_wiring_vdd.spice]]
} -result {1 1 0 {VDD out__t2}}

test split-instances "the top instances every part with the part's own ports in order" -body {
    set files [split_netlist $sample 20000 sample]
    set top [dict get $files top.spice]
    set mismatched {}
    foreach part [lsort [dict keys $files]] {
        if {$part eq "top.spice"} {
            continue
        }
        set name [file rootname $part]
        regexp "\nx$name\((\n\\+\[^\n\]*)*)" $top - block
        set words [regexp -all -inline {\S+} [string map {+ { }} $block]]
        if {[lrange $words 0 end-1] ne [subckt_ports [dict get $files $part]] || [lindex $words end] ne $name} {
            lappend mismatched $name
        }
        if {[string first ".include $part" $top] < 0} {
            lappend mismatched "$name not included"
        }
    }
    list $mismatched [subckt_ports $top]
} -result {{} {VDD VSS A OUT}}

test split-devices-first "the device parts are instanced before the wiring" -body {
    set top [dict get [split_netlist $sample 20000 sample] top.spice]
    expr {[string first "\nxtop_devices_1" $top] < [string first "\nxtop_wiring_" $top]}
} -result 1

# A limit of 15,200 bytes leaves 200 bytes for the elements of a part.
test split-limit "a small limit gives several parts, each file under it" -body {
    set files [split_netlist $sample 15200 sample]
    set sizes [lmap text [dict values $files] {string length $text}]
    list [lsort [lsearch -all -inline [dict keys $files] *devices*]] [expr {[tcl::mathfunc::max {*}$sizes] < 15200}]
} -result {{top_devices_1.spice top_devices_2.spice} 1}

test split-limit-too-small "a limit that leaves no room for elements fails" -body {
    split_netlist $sample 15000 sample
} -returnCodes error -result "split_netlist: a limit of 15000 bytes leaves no room for elements"

test split-over-limit "a part that can't be kept under the limit fails" -body {
    set long "R1 A [string repeat n 17000]__b1 1.0"
    split_netlist ".subckt top A\n$long\n.ends top" 16100 sample
} -returnCodes error -match glob -result "split_netlist: top_wiring_a.spice would be * bytes, not under 16100"

test split-rename-clash "two pieces that would share a short name fail" -body {
    split_netlist ".subckt top A\nR1 A__a_1_2t5 A 1.0\nR2 A__b_3_4t5 A 1.0\n.ends top" 20000 sample
} -returnCodes error -result "split_netlist: line 3: A__b_3_4t5 and A__a_1_2t5 would both be A__t5"

test split-rename-case "two pieces whose short names differ only in case fail" -body {
    split_netlist ".subckt top A\nR1 A__a_1_2t5 A 1.0\nR2 a__b_3_4t5 A 1.0\n.ends top" 20000 sample
} -returnCodes error -result "split_netlist: line 3: a__b_3_4t5 and A__a_1_2t5 would both be a__t5"

test split-garbled "a line that is no element fails with its number" -body {
    split_netlist ".subckt top A\nL1 A__a A 1n\n.ends top" 20000 sample
} -returnCodes error -result "split_netlist: line 2: unparsed line 'L1 A__a A 1n'"

test split-resistor-value "a resistor without a value fails" -body {
    split_netlist ".subckt top A\nR1 A__a A\n.ends top" 20000 sample
} -returnCodes error -match glob -result "*line 2*no two-node resistor*"

test split-no-subckt "a netlist without a subcircuit fails" -body {
    split_netlist "R1 A__a A 5" 20000 sample
} -returnCodes error -result "split_netlist: line 1: 'R1 A__a A 5' is outside the subcircuit"

test split-unended "a subcircuit without .ends fails" -body {
    split_netlist ".subckt top A\nR1 A__a A 5" 20000 sample
} -returnCodes error -result "split_netlist: no whole .subckt with ports"

test split-second-subckt "a second subcircuit fails" -body {
    split_netlist ".subckt top A\n.ends top\n.subckt other B\n.ends other" 20000 sample
} -returnCodes error -result "split_netlist: line 3: a second .subckt"

# The split and the flat netlist in ngspice with the kit's models
proc operating_point {folder netlist} {
    set deck "* split test\n.lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    append deck ".include $netlist\nvdd vdd 0 0.9\nva a 0 0.45\nxtop vdd 0 a out top\n"
    append deck ".control\nset num_threads=1\nop\nprint v(out)\n.endc\n.end\n"
    write_file [file join $folder deck.sp] $deck
    set log [exec ngspice -b [file join $folder deck.sp] 2>@1]
    if {![regexp {v\(out\) = (\S+)} $log - value]} {
        error "no operating point: $log"
    }
    return $value
}

testConstraint kit [expr {[info exists env(PDK_ROOT)] && [file exists [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]}]

test split-same-circuit "ngspice finds the same OUT in the flat netlist and in the split one" -constraints kit -body {
    set folder [file join $scratch split_op]
    file mkdir [file join $folder parts]
    write_file [file join $folder flat.spice] $sample
    dict for {file text} [split_netlist $sample 15200 sample] {
        write_file [file join $folder parts $file] $text
    }
    set flat [operating_point $folder [file join $folder flat.spice]]
    set split [operating_point $folder [file join $folder parts top.spice]]
    list [expr {$flat > 0.01 && $flat < 0.89}] [expr {abs($flat - $split) < 1e-9}]
} -result {1 1}

file delete -force $scratch
cleanupTests
