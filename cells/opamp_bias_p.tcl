# PMOS bias diode MB2 of nakprim_opamp at VBP
primitive composite_pair
kit sky130
device pfet_01v8_lvt
pattern interdigitated
dummies 1
ring ntap
lower {w 12 l 6 fingers 4 m 1 nets {d XB2 g VBP s VDD}}
upper {w 12 l 1.2 fingers 4 m 1 nets {d VBP g VBP s XB2}}
