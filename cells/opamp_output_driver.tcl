# Output driver of nakprim_opamp, M9
primitive composite_pair
kit sky130
device nfet_01v8_lvt
pattern interdigitated
dummies 1
ring ptap
lower {w 2.5 l 1 fingers 2 m 1 nets {d X9 g N1 s VSS}}
upper {w 2.5 l 0.5 fingers 12 m 1 nets {d OUT g N1 s X9}}
