# Input pair of nakprim_opamp, the lower devices of M1 (INN) and M2 (INP)
primitive centroid_pair
kit sky130
device nfet_01v8_lvt
pattern common_centroid
dummies 1
ring ptap
devices {
    M1L {w 10 l 3 fingers 12 m 1 nets {d X1 g INN s TAIL}}
    M2L {w 10 l 3 fingers 12 m 1 nets {d X2 g INP s TAIL}}
}
