# N-well ring sample
primitive guard_ring
kit sky130
ring ntap
width 6
height 4
