# Symbol netlists of blocks
source [file join [file dirname [info script]] common.tcl]
source [file join $root scripts symbol.tcl]

test symbol-opamp "the op-amp's symbol holds its schematic's ports in order and nothing else" -body {
    set text [symbol_netlist [read_file [file join $root blocks opamp nakprim_opamp.spice]] nakprim_opamp schematic]
    lsearch -all -inline -not -regexp [split [string trim $text] \n] {^\*}
} -result {{.subckt nakprim_opamp VDD VSS INP INN OUT IBIAS} {.ends nakprim_opamp}}

test symbol-order "ports keep the schematic's order" -body {
    set text [symbol_netlist ".subckt cell Z A\nR1 Z A 1k\n.ends cell" cell test]
    lsearch -inline [split $text \n] .subckt*
} -result {.subckt cell Z A}

test symbol-other-cell "a subcircuit of another name is not taken" -body {
    symbol_netlist ".subckt cellx A B\n.ends cellx" cell test
} -returnCodes error -result "symbol: test has no .subckt cell"

test symbol-twice "a subcircuit defined twice fails" -body {
    symbol_netlist ".subckt cell A\n.ends cell\n.SUBCKT cell A B\n.ends cell" cell test
} -returnCodes error -result "symbol: test defines cell twice"

test symbol-parameters "a .subckt line with parameters fails" -body {
    symbol_netlist ".subckt cell A B w=1\n.ends cell" cell test
} -returnCodes error -result "symbol: the .subckt line of cell in test has no plain list of ports"

test symbol-no-ports "a subcircuit without ports fails" -body {
    symbol_netlist ".subckt cell\n.ends cell" cell test
} -returnCodes error -result "symbol: the .subckt line of cell in test has no plain list of ports"

test symbol-missing-file "a missing schematic fails with its name" -body {
    exec [info nameofexecutable] [file join $root scripts symbol.tcl] [file join $scratch none.spice] cell [file join $scratch out.spice]
} -returnCodes error -match glob -result "*none.spice: no such schematic"

file delete -force $scratch
cleanupTests
