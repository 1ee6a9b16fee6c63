Op-amp slew and settling in an inverting stage of gain -1 around 0.55 V

vsupply vdd 0 dc {vdd}
ibias vdd ibias dc 100n
vinp inp 0 dc {0.55 + 0}
vin in 0 pwl(0 {0.55 + 0} 2u {0.55 + 0} 2.01u {0.75 + 0} 52u {0.75 + 0} 52.01u {0.55 + 0})
cload out 0 10p
xdut vdd 0 inp inn out ibias nakprim_opamp

* The feedback network is ideal: INN is held at the mean of the input and OUT, as two
* equal resistors would hold it, but without loading OUT or forming a pole with the
* input pair's gate capacitance. OUT steps 0.2 V down from 0.55 V and back.
binn inn 0 v = 0.5*(v(in) + v(out))

* KLU solves the extracted netlist about five times faster than the default
* solver. The first plain Newton attempt of the operating point fails on the
* extracted netlist, so noopiter goes straight to gmin stepping. Without rshunt,
* ngspice took about 55 Newton iterations a time step on the extracted netlist and
* steps of about 3 ns, and a run at tt took 59 minutes. A shunt of 1e18 ohm at every
* node is far above any impedance in the op-amp, and it moved both slews by 0.06 %.
.option klu noopiter rshunt=1e18

.control
set num_threads=1

* Each edge has 50 us, and the step is at most 50 ns, so every run takes at least
* 2040 steps whatever the corner.
tran 50n 102u 0 50n

* both edges for the datasheet's plot, in the run's folder
wrdata slew_step.txt v(in) v(out)

* levels before each edge and at the end of its window
meas tran high find v(out) at=1.9u
meas tran low find v(out) at=51.9u
meas tran back find v(out) at=101.9u

* 10 to 90 % of each edge, from the level before it and the step of 0.2 V that the
* gain of -1 sets. An edge that stops short of 90 % leaves its measure failed and its
* vector undefined, so the let after it fails too, and the run is void.
let fall_10 = high - 0.02
let fall_90 = high - 0.18
let rise_10 = low + 0.02
let rise_90 = low + 0.18
meas tran fall_10_s when v(out)=$&fall_10 fall=1 from=2u to=52u
meas tran fall_90_s when v(out)=$&fall_90 fall=1 from=2u to=52u
meas tran rise_10_s when v(out)=$&rise_10 rise=1 from=52u to=102u
meas tran rise_90_s when v(out)=$&rise_90 rise=1 from=52u to=102u
let slew_fall_v_per_ms = 0.16/(fall_90_s - fall_10_s)*1e-3
let slew_rise_v_per_ms = 0.16/(rise_90_s - rise_10_s)*1e-3
print slew_fall_v_per_ms slew_rise_v_per_ms

* settling to 1 % of the step, from the input's step to the last sample outside the band
let outside_fall = abs(v(out) - low) gt 2m
let outside_rise = abs(v(out) - back) gt 2m
let in_fall = (time gt 2u) and (time lt 52u)
let in_rise = time gt 52u
let settle_fall_us = (vecmax(time*outside_fall*in_fall) - 2u)*1e6
let settle_rise_us = (vecmax(time*outside_rise*in_rise) - 52u)*1e6
print settle_fall_us settle_rise_us
.endc
.end
