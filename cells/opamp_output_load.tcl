# Output load of nakprim_opamp, M10
primitive composite_pair
kit sky130
device pfet_01v8_lvt
pattern interdigitated
dummies 1
ring ntap
lower {w 12 l 6 fingers 22 m 1 nets {d X10 g VBP s VDD}}
upper {w 12 l 1.2 fingers 22 m 1 nets {d OUT g VBP s X10}}
