# Tail MT and cascode-bias sink MB3 of nakprim_opamp, gates at IBIAS
primitive current_mirror
kit sky130
device nfet_01v8_lvt
pattern interdigitated
dummies 1
ring ptap
diode {}
devices {
    MT {w 3.5 l 4 fingers 4 m 1 nets {d TAIL g IBIAS s VSS}}
    MB3 {w 1.75 l 4 fingers 2 m 1 nets {d VBPC g IBIAS s VSS}}
}
