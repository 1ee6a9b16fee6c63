# Compensation capacitors of nakprim_opamp: CC1 from OUT to XB, CC2 from OUT
# to XM, 10.2 x 10.2 um units as in blocks/opamp/nakprim_opamp.spice. A 3 x 5 grid
# (four inner dummies) is more compact than 1 x 11 and centres in both
# directions.
primitive mim_array
kit sky130
device cap_mim_m3_1
pattern common_centroid
ring ptap
unit {w 10.2 l 10.2}
rows 3
columns 5
capacitors {
    CC1 {units 2 nets {top XB bottom OUT}}
    CC2 {units 9 nets {top XM bottom OUT}}
}
