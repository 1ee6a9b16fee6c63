# NMOS pair of 40 um2 a device
primitive centroid_pair
kit sky130
device nfet_01v8_lvt
pattern common_centroid
dummies 1
ring ptap
devices {
    MA {w 5 l 2 fingers 4 m 1 nets {d DA g GA s S}}
    MB {w 5 l 2 fingers 4 m 1 nets {d DB g GB s S}}
}
