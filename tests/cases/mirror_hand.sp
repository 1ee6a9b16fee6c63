Mirror output conductance and diode voltage

* diode side driven by a voltage, output by another
vgate in 0 dc 0.35
vdrain out 0 dc 0.3 ac 0
xdut in xin out xout 0 mirror_nfet

.control
set num_threads=1

* diode voltage at 100 nA
dc vgate 0.1 0.8 0.5m
let diode_current = -i(vgate)
meas dc hand_in_voltage_v when diode_current=100n
set in_voltage = "$&hand_in_voltage_v"
alter vgate dc = $in_voltage

* output conductance halfway between 0.3 V and the diode voltage
let middle = ($in_voltage + 0.3)/2
alter vdrain dc = $&middle
alter vdrain acmag = 1
ac lin 1 1 1
let hand_gout_ns = real(-i(vdrain))*1e9
print hand_gout_ns

* g_out times the drain step, negative when the output sits below the diode voltage
let hand_error_pct = -hand_gout_ns*1e-9*($in_voltage - 0.3)/100n*100
print hand_error_pct
.endc
.end
