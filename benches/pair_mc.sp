Common-centroid pair offset

vsupply vdd 0 {vdd}

* each device a diode at 100 nA
ia vdd da dc 100n
ib vdd db dc 100n
vdiodea da ga dc 0
vdiodeb db gb dc 0
xdut da ga db gb 0 0 centroid_nfet

.control
set num_threads=1
op
let offset_mv = (v(ga) - v(gb))*1e3
print offset_mv
.endc
.end
