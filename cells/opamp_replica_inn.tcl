# Replica half MR1 of nakprim_opamp, gate at INN, which sets VBP with MR2
primitive composite_pair
kit sky130
device nfet_01v8_lvt
pattern interdigitated
dummies 1
ring ptap
lower {w 5 l 1 fingers 8 m 1 nets {d XR1 g INN s R}}
upper {w 5 l 0.5 fingers 20 m 1 nets {d VBP g INN s XR1}}
