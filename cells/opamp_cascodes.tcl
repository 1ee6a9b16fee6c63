# Folded cascodes of nakprim_opamp, M5 (XA to MD) and M6 (XB to N1)
primitive centroid_pair
kit sky130
device pfet_01v8_lvt
pattern common_centroid
dummies 1
ring ntap
devices {
    M5 {w 12 l 0.5 fingers 12 m 1 nets {d MD g VBPC s XA}}
    M6 {w 12 l 0.5 fingers 12 m 1 nets {d N1 g VBPC s XB}}
}
