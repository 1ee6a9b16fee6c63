# Input pair of nakprim_opamp, M1 (INN) and M2 (INP)
primitive centroid_pair
kit sky130
device nfet_01v8_lvt
pattern common_centroid
dummies 1
ring ptap
devices {
    M1 {
        lower {w 5 l 1 fingers 8 m 1 nets {d X1 g INN s TAIL}}
        upper {w 5 l 0.5 fingers 20 m 1 nets {d XA g INN s X1}}
    }
    M2 {
        lower {w 5 l 1 fingers 8 m 1 nets {d X2 g INP s TAIL}}
        upper {w 5 l 0.5 fingers 20 m 1 nets {d XB g INP s X2}}
    }
}
