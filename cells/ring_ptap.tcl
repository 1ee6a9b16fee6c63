# Substrate ring sample
primitive guard_ring
kit sky130
ring ptap
width 6
height 4
