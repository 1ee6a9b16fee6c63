# NMOS bias of nakprim_opamp, the reference diode MB0 at IBIAS and the replica tail MR
primitive current_mirror
kit sky130
device nfet_01v8_lvt
pattern interdigitated
dummies 1
ring ptap
diode MB0
devices {
    MB0 {
        lower {w 4 l 4 fingers 2 m 1 nets {d XB0 g IBIAS s VSS}}
        upper {w 4 l 1 fingers 4 m 1 nets {d IBIAS g IBIAS s XB0}}
    }
    MR {w 3.5 l 4 fingers 2 m 1 nets {d R g IBIAS s VSS}}
}
