# Cascode bias diode MB4 of nakprim_opamp at VBPC
primitive composite_pair
kit sky130
device pfet_01v8_lvt
pattern interdigitated
dummies 1
ring ntap
lower {w 10.5 l 10 fingers 2 m 1 nets {d XB4 g VBPC s VDD}}
upper {w 5.25 l 1 fingers 2 m 1 nets {d VBPC g VBPC s XB4}}
