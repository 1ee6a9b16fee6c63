# Fold sources of nakprim_opamp, M3 (XA) and M4 (XB)
primitive centroid_pair
kit sky130
device pfet_01v8_lvt
pattern common_centroid
dummies 1
ring ntap
devices {
    M3 {
        lower {w 12 l 5 fingers 8 m 1 nets {d X3 g VBP s VDD}}
        upper {w 12 l 1 fingers 8 m 1 nets {d XA g VBP s X3}}
    }
    M4 {
        lower {w 12 l 5 fingers 8 m 1 nets {d X4 g VBP s VDD}}
        upper {w 12 l 1 fingers 8 m 1 nets {d XB g VBP s X4}}
    }
}
