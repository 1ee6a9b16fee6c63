Composite cascode gain

vsupply vdd 0 {vdd}

* nmos composite
vgn gn 0 dc 0 ac 0
vdn dn 0 dc {0.3 + 0} ac 0
xn dn gn xn 0 0 composite_nfet

* pmos composite
vsgp vdd gp dc 0 ac 0
vsdp vdd dp dc {0.3 + 0} ac 0
xp dp gp xp vdd vdd composite_pfet

.control
set num_threads=1

* gate voltage for the target current
dc vgn 0 1 1m
let n_current = -i(vdn)
meas dc n_vgs_v when n_current=100n
alter vgn dc = n_vgs_v

dc vsgp 0 1 1m
let p_current = -i(vsdp)
meas dc p_vsg_v when p_current=200n
alter vsgp dc = p_vsg_v

* operating point
op
let n_id_na = -i(vdn)*1e9
let p_id_na = -i(vsdp)*1e9
let n_vx_v = v(xn)
let p_vx_v = v(vdd) - v(xp)
print n_id_na p_id_na n_vx_v p_vx_v

* transconductance
alter vgn acmag = 1
alter vsgp acmag = 1
ac lin 1 1 1
let n_gm = mag(i(vdn))
let p_gm = mag(i(vsdp))
set n_gm_value = "$&n_gm"
set p_gm_value = "$&p_gm"

* output conductance
alter vgn acmag = 0
alter vsgp acmag = 0
alter vdn acmag = 1
alter vsdp acmag = 1
ac lin 1 1 1
let n_gain_db = 20*log10($n_gm_value/mag(i(vdn)))
let p_gain_db = 20*log10($p_gm_value/mag(i(vsdp)))
print n_gain_db p_gain_db
.endc
.end
