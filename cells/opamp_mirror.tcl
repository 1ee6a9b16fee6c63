# First-stage mirror of nakprim_opamp, M7 (diode at MD) and M8 (N1)
primitive current_mirror
kit sky130
device nfet_01v8_lvt
pattern interdigitated
dummies 1
ring ptap
diode M7
devices {
    M7 {
        lower {w 3 l 15 fingers 2 m 1 nets {d X7 g MD s VSS}}
        upper {w 7.5 l 1.5 fingers 8 m 1 nets {d MD g MD s X7}}
    }
    M8 {
        lower {w 3 l 15 fingers 2 m 1 nets {d XM g MD s VSS}}
        upper {w 7.5 l 1.5 fingers 8 m 1 nets {d N1 g MD s XM}}
    }
}
