Op-amp bias input, the voltage at IBIAS for 100 nA and its slope, in a follower at 0.55 V

vsupply vdd 0 dc {vdd}
ibias vdd ibias dc 100n
vinp inp 0 dc 0.55
vprobe inn out dc 0
cload out 0 10p
xdut vdd 0 inp inn out ibias nakprim_opamp

* KLU and noopiter as in the ac bench
.option klu noopiter

.control
set num_threads=1
op
let nominal = v(ibias)
set nominal = "$&nominal"
alter ibias dc = 110n
op
let ibias_v = $nominal
let ibias_slope_mv = (v(ibias) - ibias_v)/ln(1.1)*1e3
print ibias_v ibias_slope_mv
.endc
.end
