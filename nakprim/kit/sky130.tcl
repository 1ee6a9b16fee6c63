# SKY130 rules and devices for the nakprim drawing engine

namespace eval ::nakprim::kit {
    variable name sky130
    variable rules [dict create]
    variable devices [dict create]
    variable taps [dict create]

    # Grid
    dict set rules grid          0.005  ;# manufacturing grid

    # Diffusion and tap
    dict set rules difftap.3     0.27   ;# diffusion spacing
    dict set rules difftap.8     0.18   ;# n-well enclosure of p-diffusion
    dict set rules difftap.10    0.18   ;# n-well enclosure of n-tap
    dict set rules nwell.1       0.84   ;# n-well width

    # Poly
    dict set rules poly.1a       0.15   ;# poly width
    dict set rules poly.2        0.21   ;# poly spacing
    dict set rules poly.4        0.075  ;# poly to diffusion spacing
    dict set rules poly.7        0.25   ;# diffusion extension beyond gate
    dict set rules poly.8        0.13   ;# poly extension beyond diffusion

    # Local interconnect contact
    dict set rules licon.1       0.17   ;# licon size
    dict set rules licon.2       0.17   ;# licon spacing
    dict set rules licon.5c      0.06   ;# diffusion enclosure of licon, one direction
    dict set rules licon.8a      0.08   ;# poly enclosure of licon, one direction
    dict set rules licon.8       0.05   ;# poly enclosure of licon
    dict set rules licon.11      0.055  ;# diffusion licon to gate spacing
    dict set rules licon.14      0.19   ;# poly licon to diffusion spacing
    dict set rules licon.9+psdm.5a 0.235 ;# poly licon to p-diffusion

    # Local interconnect
    dict set rules li.1          0.17   ;# li width
    dict set rules li.3          0.17   ;# li spacing
    dict set rules li.5          0.08   ;# li enclosure of licon, two opposite sides

    # Metal1 contact
    dict set rules ct.1          0.17   ;# mcon size
    dict set rules ct.2          0.19   ;# mcon spacing

    # Metal1
    dict set rules m1.1          0.14   ;# metal1 width
    dict set rules m1.2          0.14   ;# metal1 spacing
    dict set rules m1.4          0.03   ;# metal1 enclosure of mcon
    dict set rules m1.5          0.06   ;# metal1 enclosure of mcon, two adjacent sides

    # Via between metal1 and metal2, as Magic draws it
    dict set rules via.area      0.26   ;# via1 contact area, the cut and its enclosure
    dict set rules via.surround  0.03   ;# metal overlap of via1 in one direction
    dict set rules via.clearance 0.05   ;# via1 to a diffusion contact's mcon, library choice
    dict set rules m2.1          0.14   ;# metal2 width
    dict set rules m2.2          0.14   ;# metal2 spacing

    # Upper metals and vias, as Magic draws them
    dict set rules via2.area     0.28   ;# via2 contact area, the cut and its metal2 enclosure
    dict set rules via2.lower    0.045  ;# metal2 overlap of via2 in one direction
    dict set rules via2.upper    0.025  ;# metal3 overlap of via2
    dict set rules via3.area     0.32   ;# via3 contact area, the cut and its metal3 enclosure
    dict set rules via3.lower    0.03   ;# metal3 overlap of via3 in one direction
    dict set rules via3.upper    0.005  ;# metal4 overlap of via3
    dict set rules via.gap       0.06   ;# via1 contact area spacing, via.2 less two via.4a
    dict set rules via2.gap      0.12   ;# via2 contact area spacing, via2.2 less two via2.4
    dict set rules via3.gap      0.08   ;# via3 contact area spacing, via3.2 less two via3.4
    dict set rules m3.1          0.30   ;# metal3 width
    dict set rules m3.2          0.30   ;# metal3 spacing
    dict set rules m3.3d         0.40   ;# metal3 spacing to metal3 wider than 3 um
    dict set rules m1.6          0.083  ;# metal1 area, um2
    dict set rules m2.6          0.0676 ;# metal2 area, um2
    dict set rules m3.6          0.24   ;# metal3 area, um2
    dict set rules m4.4a         0.24   ;# metal4 area, um2

    # Library choices, not kit rules
    dict set rules ring.clearance      0.40  ;# ring inner edge to any drawn shape
    dict set rules ring.contact_pitch  6.00  ;# tap contact pitch along the ring
    dict set rules row.contact_pitch   6.00  ;# diffusion contact pitch along a finger
    dict set rules gate.level_pitch    0.54  ;# gate contact levels below a row, pad to pad at poly spacing
    dict set rules gate.column_pitch   1.20  ;# gate pin columns left of the rows, wide enough for a via stack to metal3 on each
    dict set rules via.step            0.10  ;# search step for a metal2 stub's place
    dict set rules rail.width          0.32  ;# metal1 rail under the rows, a via and its overlap
    dict set rules row.gap             0.30  ;# room between rows side by side, beyond their gate pins
    dict set rules ring.tie            0.15  ;# half width of a source strap's tie to the ring
    dict set rules route.track         0.30  ;# metal2 track width in a routing channel
    dict set rules route.pitch         0.80  ;# track pitch, a via2 pad and metal2 spacing with room
    dict set rules route.margin        0.80  ;# channel edge to the nearest track
    dict set rules route.riser         0.30  ;# metal3 and metal4 riser width
    dict set rules route.gap           1.00  ;# space between cells side by side
    dict set rules route.overlap       0.10  ;# overlap of a supply plate onto a ring's metal1
    dict set rules route.strap         2.00  ;# supply strap width, under the 3 um of wide metal rules
    dict set rules route.strap_pitch  10.00  ;# supply strap pitch across a channel

    # Devices
    dict set devices nfet_01v8_lvt {
        model sky130_fd_pr__nfet_01v8_lvt kind mos w_min 0.42 l_min 0.15
        gate nfetlvt diff ndiff contact ndc well {} tap ptap contact_space licon.14
    }
    dict set devices pfet_01v8_lvt {
        model sky130_fd_pr__pfet_01v8_lvt kind mos w_min 0.42 l_min 0.35
        gate pfetlvt diff pdiff contact pdc well nwell tap ntap contact_space licon.9+psdm.5a
    }

    # MiM capacitor. The unit limits are those of the kit's Magic device
    # generator (lmin, wmin, lmax, wmax), since the model has no bins and
    # capm.1 (1 um) is only the drawing rule. Magic draws a via3 or mimcc
    # cut with via3.4 of metal around it, as one contact area.
    dict set devices cap_mim_m3_1 {
        model sky130_fd_pr__cap_mim_m3_1 kind mim w_min 2.0 l_min 2.0 w_max 30.0 l_max 30.0
        strip_cuts 4
    }
    dict set rules capm.2a       0.84   ;# MiM cap spacing
    dict set rules capm.3        0.14   ;# metal3 enclosure of MiM cap
    dict set rules capm.4        0.14   ;# MiM cap enclosure of via3
    dict set rules capm.5        0.14   ;# MiM cap spacing to via3
    dict set rules via3.1        0.20   ;# via3 size
    dict set rules via3.2        0.20   ;# via3 spacing
    dict set rules via3.4        0.06   ;# metal3 enclosure of via3
    dict set rules via3.5        0.09   ;# metal3 enclosure of via3, two adjacent sides
    dict set rules m4.1          0.30   ;# metal4 width
    dict set rules m4.2          0.30   ;# metal4 spacing
    dict set rules m4.3          0.065  ;# metal4 enclosure of via3
    dict set rules mim.gap       1.30   ;# top plate spacing, library choice: two tracks at m4.2, over capm.2a
    dict set rules mim.track     0.40   ;# metal4 track width, library choice over m4.1

    # Routing layers and the vias between them: lower layer, upper layer, via
    # type, contact area, the overlap rules of the lower and upper metal and
    # the spacing of contact areas
    variable metals {
        metal1 {width m1.1 spacing m1.2 area m1.6}
        metal2 {width m2.1 spacing m2.2 area m2.6}
        metal3 {width m3.1 spacing m3.2 area m3.6}
        metal4 {width m4.1 spacing m4.2 area m4.4a}
    }
    variable vias {
        {metal1 metal2 via1 via.area via.surround via.surround via.gap}
        {metal2 metal3 via2 via2.area via2.lower via2.upper via2.gap}
        {metal3 metal4 via3 via3.area via3.lower via3.upper via3.gap}
    }

    # Layers as Magic saves them, for the ring and dummy check
    variable lambda_um 0.01
    variable tap_layers {psubdiff psubdiffcont nsubdiff nsubdiffcont}
    variable tap_kinds {p {psubdiff psubdiffcont} n {nsubdiff nsubdiffcont}}
    variable gate_layers {nmos pmos nmoslvt pmoslvt pmoshvt pmosmvt nnmos}

    # Guard-ring taps
    dict set taps ptap {diff psd contact psc well {} net VSS}
    dict set taps ntap {diff nsd contact nsc well nwell net VDD}
}
