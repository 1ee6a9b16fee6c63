# Input pair of nakprim_opamp, the upper devices of M1 (INN) and M2 (INP)
primitive centroid_pair
kit sky130
device nfet_01v8_lvt
pattern common_centroid
dummies 1
ring ptap
devices {
    M1U {w 5 l 0.5 fingers 20 m 1 nets {d XA g INN s X1}}
    M2U {w 5 l 0.5 fingers 20 m 1 nets {d XB g INP s X2}}
}
