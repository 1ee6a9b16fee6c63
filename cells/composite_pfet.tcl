# PMOS composite about a fold source
primitive composite_pair
kit sky130
device pfet_01v8_lvt
pattern interdigitated
dummies 1
ring ntap
lower {w 5 l 5.9 fingers 2 m 1 nets {d X g G s S}}
upper {w 5 l 1.2 fingers 12 m 1 nets {d D g G s X}}
