PMOS bias branch headroom at sf, -40 C, 0.81 V and at tt, 27 C, 0.9 V

.control
set num_threads=1

* Each corner's circuit is entered with circbyline, because ngspice does not substitute
* a variable into a .lib section name. circbyline lowercases its line and the kit folder
* sky130A has a capital letter, so the kit path is kept with setcs.
setcs kitlib = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

* Operating points
compose temperatures values -40 27
compose supplies values 0.81 0.9
let point = 0

foreach corner sf tt
  let temperature = temperatures[point]
  let supply = supplies[point]

  circbyline pmos bias branch at $corner
  circbyline .lib $kitlib $corner
  circbyline .temp $&temperature
  circbyline vdd vdd 0 $&supply

  * Reference MB0
  circbyline ibias vdd vbn 100n
  circbyline xmb0l xn0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
  circbyline xmb0u vbn vbn xn0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2

  * Planned sizing, W/L of 0.25
  circbyline xmb1l_planned xn_planned vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
  circbyline xmb1u_planned vbp_planned vbn xn_planned 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2
  circbyline vbranch_planned vdd source_planned 0
  circbyline xmb2l_planned xp_planned vbp_planned source_planned vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20
  circbyline xmb2u_planned vbp_planned vbp_planned xp_planned vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5

  * Weak-inversion sizing, W/L of 4
  circbyline xmb1l_four xn_four vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
  circbyline xmb1u_four vbp_four vbn xn_four 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2
  circbyline vbranch_four vdd source_four 0
  circbyline xmb2l_four xp_four vbp_four source_four vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6
  circbyline xmb2u_four vbp_four vbp_four xp_four vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1

  * Weak-inversion sizing, W/L of 8
  circbyline xmb1l_eight xn_eight vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
  circbyline xmb1u_eight vbp_eight vbn xn_eight 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2
  circbyline vbranch_eight vdd source_eight 0
  circbyline xmb2l_eight xp_eight vbp_eight source_eight vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6
  circbyline xmb2u_eight vbp_eight vbp_eight xp_eight vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1

  * Each MB2 again on an ideal 100 nA sink, which gives the V_SG it needs at any supply.
  circbyline ineed_planned vbpneed_planned 0 100n
  circbyline xneedl_planned xpneed_planned vbpneed_planned vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20
  circbyline xneedu_planned vbpneed_planned vbpneed_planned xpneed_planned vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5
  circbyline ineed_four vbpneed_four 0 100n
  circbyline xneedl_four xpneed_four vbpneed_four vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6
  circbyline xneedu_four vbpneed_four vbpneed_four xpneed_four vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1
  circbyline ineed_eight vbpneed_eight 0 100n
  circbyline xneedl_eight xpneed_eight vbpneed_eight vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6
  circbyline xneedu_eight vbpneed_eight vbpneed_eight xpneed_eight vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1

  * Single 4/1 device at V_SD = 0.45 V
  circbyline vsource single_source 0 0.45
  circbyline vsg single_source single_gate 0
  circbyline vdrain single_drain 0 0
  circbyline xsingle single_drain single_gate single_source single_source sky130_fd_pr__pfet_01v8_lvt w=4 l=1
  circbyline .end

  op
  echo "$corner temperature_c = $&temperature"
  echo "$corner vdd_v = $&supply"
  foreach sizing planned four eight
    let current = i(vbranch_$sizing)*1e9
    let gate_drop = supply - v(vbp_$sizing)
    let lower_drop = supply - v(xp_$sizing)
    let mb1l_drop = v(xn_$sizing)
    let mb1u_drop = v(vbp_$sizing) - v(xn_$sizing)
    let needed_drop = supply - v(vbpneed_$sizing)
    let gm_over_id = @m.xneedl_{$sizing}.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xneedl_{$sizing}.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "$corner $sizing branch_current_na = $&current"
    echo "$corner $sizing mb2_vsg_v = $&gate_drop"
    echo "$corner $sizing mb2l_vsd_v = $&lower_drop"
    echo "$corner $sizing mb1l_vds_v = $&mb1l_drop"
    echo "$corner $sizing mb1u_vds_v = $&mb1u_drop"
    echo "$corner $sizing mb2_vsg_at_100na_v = $&needed_drop"
    echo "$corner $sizing mb2l_gm_over_id_at_100na = $&gm_over_id"
  end

  dc vsg 0.2 0.9 0.5m
  meas dc single_vsg when i(vdrain)=100n
  echo "$corner single_4_1_vsg_v = $&single_vsg"

  let point = point + 1
end
.endc

.end
