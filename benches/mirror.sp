Composite cascode mirror ratio

vsupply vdd 0 {vdd}

* mirror at 100 nA, output held at 0.3 V
iin vdd in dc 100n
vout out 0 dc {0.3 + 0}
xdut in xin out xout 0 mirror_nfet

.control
set num_threads=1
op
let in_current_na = @iin[dc]*1e9
let out_current_na = -i(vout)*1e9
let in_voltage_v = v(in)
let ratio_error_pct = abs(out_current_na/in_current_na - 1)*100
print out_current_na in_voltage_v ratio_error_pct
.endc
.end
