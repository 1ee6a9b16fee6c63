# Sample MiM array: two matched capacitors of four 5 x 5 um units each
primitive mim_array
kit sky130
device cap_mim_m3_1
pattern common_centroid
ring ptap
unit {w 5 l 5}
rows 2
columns 4
capacitors {
    CA {units 4 nets {top TA bottom BOT}}
    CB {units 4 nets {top TB bottom BOT}}
}
