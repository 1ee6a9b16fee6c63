# NMOS composite mirror at 100 nA
primitive current_mirror
kit sky130
device nfet_01v8_lvt
pattern common_centroid
dummies 1
ring ptap
diode MA
devices {
    MA {
        lower {w 4 l 4 fingers 4 m 1 nets {d XIN g IN s VSS}}
        upper {w 4 l 2 fingers 16 m 1 nets {d IN g IN s XIN}}
    }
    MB {
        lower {w 4 l 4 fingers 4 m 1 nets {d XOUT g IN s VSS}}
        upper {w 4 l 2 fingers 16 m 1 nets {d OUT g IN s XOUT}}
    }
}
