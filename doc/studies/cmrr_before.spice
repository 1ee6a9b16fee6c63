* The op-amp's netlist at ca39a4e, before the CMRR mend, kept for the study doc/studies/cmrr_attempts.tcl
* nakprim_opamp, two-stage composite-cascode op-amp with indirect compensation
* Hand-written. Each finger is one instance, so that every finger draws its own mismatch.

.subckt nakprim_opamp VDD VSS INP INN OUT IBIAS

* Bias reference, a composite diode at the IBIAS port (VBN)
XMB0L_1 XB0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XMB0L_2 XB0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XMB0U_1 IBIAS IBIAS XB0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMB0U_2 IBIAS IBIAS XB0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMB0U_3 IBIAS IBIAS XB0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMB0U_4 IBIAS IBIAS XB0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1

* PMOS bias, an NMOS copy of the reference into a PMOS composite diode
XMB1L_1 XB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XMB1L_2 XB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4
XMB1U_1 VBP IBIAS XB1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMB1U_2 VBP IBIAS XB1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMB1U_3 VBP IBIAS XB1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMB1U_4 VBP IBIAS XB1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMB2L_1 XB2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XMB2L_2 XB2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XMB2L_3 XB2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XMB2L_4 XB2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XMB2U_1 VBP VBP XB2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XMB2U_2 VBP VBP XB2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XMB2U_3 VBP VBP XB2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XMB2U_4 VBP VBP XB2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2

* Cascode bias, 50 nA into a PMOS composite diode of small W/L
XMB3_1 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4
XMB4L_1 XB4 VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.5 l=10
XMB4L_2 XB4 VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.5 l=10
XMB4U_1 VBPC VBPC XB4 VDD sky130_fd_pr__pfet_01v8_lvt w=10.5 l=1

* Tail
XMT_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4
XMT_2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4
XMT_3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4
XMT_4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4

* Input pair, INN on the XA side and INP on the XB side
XM1L_1 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM1L_2 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM1L_3 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM1L_4 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM1L_5 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM1L_6 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM1L_7 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM1L_8 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM1U_1 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_2 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_3 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_4 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_5 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_6 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_7 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_8 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_9 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_10 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_11 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_12 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_13 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_14 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_15 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_16 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_17 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_18 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_19 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM1U_20 XA INN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2L_1 X2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM2L_2 X2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM2L_3 X2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM2L_4 X2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM2L_5 X2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM2L_6 X2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM2L_7 X2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM2L_8 X2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
XM2U_1 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_2 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_3 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_4 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_5 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_6 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_7 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_8 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_9 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_10 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_11 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_12 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_13 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_14 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_15 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_16 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_17 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_18 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_19 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XM2U_20 XB INP X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5

* Fold sources
XM3L_1 X3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM3L_2 X3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM3L_3 X3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM3L_4 X3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM3L_5 X3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM3L_6 X3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM3L_7 X3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM3L_8 X3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM3U_1 XA VBP X3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM3U_2 XA VBP X3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM3U_3 XA VBP X3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM3U_4 XA VBP X3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM3U_5 XA VBP X3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM3U_6 XA VBP X3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM3U_7 XA VBP X3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM3U_8 XA VBP X3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM4L_1 X4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM4L_2 X4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM4L_3 X4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM4L_4 X4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM4L_5 X4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM4L_6 X4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM4L_7 X4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM4L_8 X4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=5
XM4U_1 XB VBP X4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM4U_2 XB VBP X4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM4U_3 XB VBP X4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM4U_4 XB VBP X4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM4U_5 XB VBP X4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM4U_6 XB VBP X4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM4U_7 XB VBP X4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1
XM4U_8 XB VBP X4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1

* Folded cascodes
XM5_1 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM5_2 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM5_3 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM5_4 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM5_5 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM5_6 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM5_7 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM5_8 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM5_9 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM5_10 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM5_11 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM5_12 MD VBPC XA VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_1 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_2 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_3 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_4 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_5 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_6 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_7 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_8 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_9 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_10 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_11 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5
XM6_12 N1 VBPC XB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5

* First-stage mirror
XM7L_1 X7 MD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=15
XM7L_2 X7 MD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=15
XM7U_1 MD MD X7 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM7U_2 MD MD X7 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM7U_3 MD MD X7 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM7U_4 MD MD X7 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM7U_5 MD MD X7 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM7U_6 MD MD X7 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM7U_7 MD MD X7 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM7U_8 MD MD X7 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM8L_1 XM MD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=15
XM8L_2 XM MD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=15
XM8U_1 N1 MD XM VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM8U_2 N1 MD XM VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM8U_3 N1 MD XM VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM8U_4 N1 MD XM VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM8U_5 N1 MD XM VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM8U_6 N1 MD XM VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM8U_7 N1 MD XM VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5
XM8U_8 N1 MD XM VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1.5

* Output driver
XM9L_1 X9 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1
XM9L_2 X9 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1
XM9U_1 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XM9U_2 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XM9U_3 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XM9U_4 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XM9U_5 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XM9U_6 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XM9U_7 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XM9U_8 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XM9U_9 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XM9U_10 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XM9U_11 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
XM9U_12 OUT N1 X9 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5

* Output load
XM10L_1 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_2 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_3 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_4 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_5 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_6 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_7 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_8 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_9 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_10 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_11 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_12 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_13 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_14 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_15 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_16 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_17 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_18 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_19 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_20 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_21 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10L_22 X10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6
XM10U_1 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_2 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_3 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_4 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_5 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_6 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_7 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_8 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_9 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_10 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_11 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_12 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_13 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_14 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_15 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_16 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_17 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_18 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_19 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_20 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_21 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
XM10U_22 OUT VBP X10 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2

* Compensation, 10.2 x 10.2 um MiM units with the top plate at the fold node side
* and the bottom plate, with its substrate capacitance, at OUT
XCC1_1 XB OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCC1_2 XB OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCC2_1 XM OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCC2_2 XM OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCC2_3 XM OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCC2_4 XM OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCC2_5 XM OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCC2_6 XM OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCC2_7 XM OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCC2_8 XM OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCC2_9 XM OUT sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2

.ends nakprim_opamp
