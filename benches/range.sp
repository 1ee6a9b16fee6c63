Op-amp input common-mode range and output swing, with the output held by a servo

vsupply vdd 0 dc {vdd}
ibias vdd ibias dc 100n
vinp inp 0 dc {0.55 + 0}
vtarget target 0 dc {0.55 + 0}
cload out 0 10p
xdut vdd 0 inp inn out ibias nakprim_opamp

* The servo sets INN to INP + OUT - TARGET, so OUT settles at TARGET less the input
* error e = V(INP) - V(INN) that the op-amp needs, and e over the change in OUT is
* the inverse of the DC gain. Both ranges end where that gain falls under 80 dB,
* the DC gain row of the specification.
binn inn 0 v = v(inp) + v(out) - v(target)

* KLU solves the extracted netlist about five times faster than the default solver.
* Without rshunt every point of a sweep on the extracted netlist needed gmin stepping,
* and a run at tt took 144 s against 3 s with it. The shunt of 1e18 ohm at every node
* is far above any impedance in the op-amp, as in the slew bench.
.option klu rshunt=1e18

.control
set num_threads=1
op
let supply = v(vdd)
set top = "$&supply"
let beyond = supply + 0.1
set past = "$&beyond"

* input common-mode range, from the error at OUT = 0.55 V and 0.56 V
* A range whose gain holds up to the supply gives the supply as its upper edge.
dc vinp 0 $top 0.005
let error_at_low = v(inp) - v(inn)
alter vtarget dc = 0.56
dc vinp 0 $top 0.005
let cm_gain_db = db(0.01/(abs(v(inp) - v(inn) - dc1.error_at_low) + 1e-15))
meas dc cm_low_v when cm_gain_db=80 rise=last to=0.55
let upper = (cm_gain_db lt 80)*(v(inp) gt 0.55)
if vecmax(upper) eq 0
  let cm_high_v = op1.supply
  echo "cm_high: the gain holds at 80 dB up to the supply"
else
  meas dc cm_high_v when cm_gain_db=80 fall=1 from=0.55
end
print cm_low_v cm_high_v

* output swing, both inputs at 0.55 V
* TARGET runs 0.1 V past both rails, so that OUT meets its limits inside the sweep.
alter vtarget dc = 0.55
dc vtarget -0.1 $past 0.005
let swing_gain_db = db(abs(deriv(v(out)))/(abs(deriv(v(inp) - v(inn))) + 1e-15))
meas dc swing_low_v find v(out) when swing_gain_db=80 rise=last to=0.55
meas dc swing_high_v find v(out) when swing_gain_db=80 fall=1 from=0.55
print swing_low_v swing_high_v
.endc
.end
