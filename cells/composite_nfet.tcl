# NMOS composite about the op-amp's input device
primitive composite_pair
kit sky130
device nfet_01v8_lvt
pattern interdigitated
dummies 1
ring ptap
lower {w 3.4 l 5.9 fingers 2 m 1 nets {d X g G s S}}
upper {w 5 l 2.5 fingers 4 m 1 nets {d D g G s X}}
