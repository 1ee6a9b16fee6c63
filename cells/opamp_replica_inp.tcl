# Replica half MR2 of nakprim_opamp, gate at INP, which sets VBP with MR1
primitive composite_pair
kit sky130
device nfet_01v8_lvt
pattern interdigitated
dummies 1
ring ptap
lower {w 5 l 1 fingers 8 m 1 nets {d XR2 g INP s R}}
upper {w 5 l 0.5 fingers 20 m 1 nets {d VBP g INP s XR2}}
