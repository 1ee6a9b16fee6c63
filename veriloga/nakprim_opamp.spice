* nakprim_opamp macromodel, for ngspice with build/osdi/nakprim_opamp.osdi loaded
* Load the model first with "pre_osdi PATH" in .control or "osdi PATH" in .spiceinit.

.subckt nakprim_opamp VDD VSS INP INN OUT IBIAS offset=0
nopamp VDD VSS INP INN OUT IBIAS nakprim_opamp_model offset={offset}
.model nakprim_opamp_model nakprim_opamp
.ends nakprim_opamp
