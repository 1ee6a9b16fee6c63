Composite cascode gain from finite differences
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include composite_nfet_hand.spice
.include composite_pfet_hand.spice
.temp 27

* Tight tolerances, because g_ds moves the drain current by only tens of pA
.options abstol=1e-15 reltol=1e-6

vsupply vdd 0 0.9
vgn gn 0 dc 0
vdn dn 0 dc 0.3
xn dn gn xn 0 0 composite_nfet
vsgp vdd gp dc 0
vsdp vdd dp dc 0.3
xp dp gp xp vdd vdd composite_pfet

.control
set num_threads=1

* gate voltages for 100 nA and 200 nA
dc vgn 0 1 1m
let n_current = -i(vdn)
meas dc n_vgs_v when n_current=100n
set n_vgs = "$&n_vgs_v"
dc vsgp 0 1 1m
let p_current = -i(vsdp)
meas dc p_vsg_v when p_current=200n
set p_vsg = "$&p_vsg_v"
alter vgn dc = $n_vgs
alter vsgp dc = $p_vsg
op
let n_id_na = -i(vdn)*1e9
let p_id_na = -i(vsdp)*1e9
print n_id_na p_id_na

* transconductance from a 2 mV gate step
let low = $n_vgs - 1m
let high = $n_vgs + 1m
dc vgn $&low $&high 1m
let n_gm = (i(vdn)[0] - i(vdn)[2])/2m
set n_gm_value = "$&n_gm"
alter vgn dc = $n_vgs
let low = $p_vsg - 1m
let high = $p_vsg + 1m
dc vsgp $&low $&high 1m
let p_gm = (i(vsdp)[0] - i(vsdp)[2])/2m
set p_gm_value = "$&p_gm"
alter vsgp dc = $p_vsg

* output conductance from a 20 mV drain step
dc vdn 0.29 0.31 10m
let n_gds = (i(vdn)[0] - i(vdn)[2])/20m
let n_gain_db = 20*log10($n_gm_value/n_gds)
print n_gain_db
dc vsdp 0.29 0.31 10m
let p_gds = (i(vsdp)[0] - i(vsdp)[2])/20m
let p_gain_db = 20*log10($p_gm_value/p_gds)
print p_gain_db
.endc
.end
