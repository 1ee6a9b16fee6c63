Op-amp input offset in a follower

vsupply vdd 0 {vdd}
ibias vdd ibias dc 100n
vinp inp 0 dc {0.55 + 0}
xdut vdd 0 inp out out ibias nakprim_opamp

* KLU solves the extracted netlist about five times faster than the default solver.
.option klu

.control
set num_threads=1
op
let offset_mv = (v(out) - v(inp))*1e3
print offset_mv
.endc
.end
