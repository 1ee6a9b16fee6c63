# nakprim

nakprim is a Tcl library that draws matched analog structures in Magic for SKY130. It is meant for mixed-signal groups who build nanowatt neuromorphic and sensor chips and want matched, DRC-clean structures that they can script. Its proof block is a two-stage composite-cascode op-amp with indirect compensation, at 0.9 V and 100 nA bias, after *Gain and Bandwidth Enhancement in CMOS Low-Voltage Low-Power Operational Amplifiers*.

Every primitive instance is a Tcl dict in a file of its own under `cells/`. The package `nakprim` checks the dict, paints the geometry with Magic's own commands from the rule values in `nakprim/kit/sky130.tcl`, and writes the cell's SPICE netlist, which LVS compares against and which users get as its symbol netlist.

## Primitives

| primitive | contents | sample cells |
|---|---|---|
| `guard_ring` | a closed tap ring of given inner size, ptap tied to VSS or ntap in an n-well tied to VDD | `ring_ptap`, `ring_ntap` |
| `composite_pair` | the lower and upper device of one composite cascode, gates joined, the internal node brought out, optionally diode-connected | `composite_nfet`, `composite_pfet` |
| `current_mirror` | a diode device and one or more outputs sharing gate and source, plain or composite, interdigitated or common-centroid; without a diode, a bank of outputs biased from elsewhere | `mirror_nfet` |
| `centroid_pair` | two matched devices, plain or composite, in common-centroid order | `centroid_nfet` |
| `mim_array` | unit cap_mim_m3_1 capacitors split between one or more capacitors in common-centroid order, with a ring of dummy units | `mim_pair` |

Every transistor primitive has its rows inside a guard ring, with dummies at both ends of every row. Each op-amp instance has a cell of its own under `cells/`, named `opamp_*`, and `tests/opamp_cells.test` checks that their devices, sizes and nets add up to the hand-written netlist of the op-amp.

### Cell dicts

| key | values |
|---|---|
| `primitive` | `guard_ring`, `composite_pair`, `current_mirror`, `centroid_pair` or `mim_array` |
| `kit` | `sky130` |
| `device` | `nfet_01v8_lvt`, `pfet_01v8_lvt` or `cap_mim_m3_1` |
| `pattern` | `interdigitated` or `common_centroid` |
| `dummies` | dummy fingers at each row end, at least 1 |
| `ring` | `ptap` around NMOS, `ntap` around PMOS |
| `lower`, `upper` | a composite pair's two devices, each a dict of `w`, `l` (finger width and length in um), `fingers`, `m` and `nets` (`d`, `g`, `s`) |
| `devices` | a mirror's or pair's devices by name, each such a device dict or a dict of `lower` and `upper` |
| `diode` | the mirror's diode-connected device, or empty for a bank of outputs |
| `width`, `height` | the inner size of a bare ring in um |

The MiM array's own keys are given in `nakprim/mim_array.tcl`. A dict with a missing or unknown key, an unknown device or kit, a W or L under the device's minimum, a length off the 5 nm grid, an odd number of fingers in a row, a pattern the device count can't make, or a matched group without dummies or ring is refused. The error names the key, and nothing is drawn.

The netlist of a transistor primitive has one instance a finger. Its ports are, device by device, the drain, the gate and the internal node of a composite, then the sources and the ring's net, each once. A composite pair therefore has the ports `D G X S` and the ring's net, and `mirror_nfet` has `IN XIN OUT XOUT VSS`.

### Drawing

A device row is one diffusion strip crossed by poly fingers at a pitch of L + 0.28 um. Fingers come in units of two that share a drain, so every region between units and at the row ends is a source. Each row end has dummy fingers whose gates are tied through poly contacts and local interconnect to the source, so that LVS drops them as shorted devices. Sources strap on metal1 above a row. Devices that share a source share a row, in the order that the pattern gives: interdigitated spreads each device's units evenly, and common centroid mirrors an evenly spread half about the row's middle. The first device's drains strap on metal1 below the row, and every further device has a metal2 strap across the row. Each gate net has a contact level of its own below the row and a pin column left of it.

The upper devices of composites, whose sources are separate internal nodes, have a row each, side by side below the shared rows. Under common centroid each is split into two halves in ABBA order. Nets on more than one row are joined by metal2 stubs down to metal1 rails under the rows, and the top row's source is tied to the ring when it is the ring's net.

GDS is written with Magic's default contact output, cut by cut. Diffusion and tap contacts are therefore spread up to 6 um apart, which keeps every built layout under 50 KB. At nanoampere currents their resistance does not matter.

### Layout checks

`make check` runs the project's own check on every built layout. It fails on a guard ring that is open or that closes only with tap of both types, a row without a dummy at either end, a gate outside every ring, devices under a common-centroid marker whose centroids differ by more than one 5 nm grid unit, a MiM array whose ring of dummy units has a gap, and a built file over 50 KB. It follows the `use` lines of a layout. Each subcell is checked in its own file, found beside its parent, and a cell passes only when every cell it uses passes. A `use` of a missing file fails.

## Op-amp

`nakprim_opamp` is the two-stage op-amp of the plan: an NMOS composite input pair folded into PMOS composite fold sources and PMOS cascodes, an NMOS composite mirror that gives the first-stage output N1, and a composite output stage of 550 nA. The fold sources carry 240 nA each, so the cascodes and the mirror carry 140 nA. CC1 returns from OUT to the fold node XB and CC2 to the internal node XM of the mirror's output device. The bias reference takes 100 nA at IBIAS, and every branch is a copy of it. The PMOS bias VBP is set by a replica of the tail and the input pair, MR under the halves MR1 and MR2, whose gates are at INN and INP. A common-mode step moves the replica's current as it moves the tail's, so the fold sources and the output load follow the tail, and under mismatch the step no longer turns into a differential error at N1 (see Mismatch). The schematic is `blocks/opamp/nakprim_opamp.spice`. Each primitive cell passes DRC, LVS and extraction alone, and the top cell `nakprim_opamp` places and routes them.

| cell | primitive | devices | area (um2) |
|---|---|---|---|
| `opamp_bias_n` | current mirror, interdigitated | MB0 (diode at IBIAS), MR (replica tail) | 351 |
| `opamp_bias_p` | composite pair, diode | MB2 at VBP | 1172 |
| `opamp_bias_cascode` | composite pair, diode | MB4 at VBPC | 911 |
| `opamp_tail` | current mirror, outputs only | MT, MB3 | 283 |
| `opamp_input_pair` | centroid pair | upper devices of M1 and M2 | 497 |
| `opamp_input_lower` | centroid pair | lower devices of M1 and M2 | 1183 |
| `opamp_replica_inn` | composite pair | MR1, gate at INN | 291 |
| `opamp_replica_inp` | composite pair | MR2, gate at INP | 291 |
| `opamp_fold_sources` | centroid pair | M3, M4 | 2973 |
| `opamp_cascodes` | centroid pair | M5, M6 | 539 |
| `opamp_mirror` | current mirror, interdigitated | M7 (diode at MD), M8 | 1481 |
| `opamp_output_driver` | composite pair | M9 | 132 |
| `opamp_output_load` | composite pair | M10 | 4456 |
| `opamp_compensation` | MiM array, 3 x 5 with a ring of dummies | CC1 (2 units), CC2 (9 units) | 4794 |

The areas are those that `signoff run signoff/primitives.toml` reports. The input pair's lower devices, 12 fingers of 10/3 um a side, have a cell of their own, since with the upper devices in one cell its layout passed 50 KB. MB3 and the upper device of MB4 are drawn as two fingers of half the schematic's width, which LVS merges, so that both row ends are sources. The mirror's lower devices have one unit of two fingers each, which can't be made common-centroid, so the mirror is interdigitated.

| port | meaning |
|---|---|
| VDD, VSS | supply, 0.81 to 0.99 V, and ground |
| INP, INN | non-inverting and inverting inputs, common mode inside the sizing report's window (0.55 V in the benches) |
| OUT | output, for 10 pF |
| IBIAS | 100 nA sunk into the op-amp from a source at VDD |

### Layout

`blocks/opamp/layout.tcl` assembles the op-amp inside Magic from the placement and routing in `blocks/opamp/placement.tcl`, a Tcl dict. The top cell holds the fourteen primitive cells as instances and is never flattened. Its own shapes are the routing, drawn by the routing part of the package, `nakprim/route.tcl`, from the rule values of the kit file.

The cells sit in six rows. The three upper rows hold the PMOS cells, with the output load on top, the fold sources below it and the cascodes with the PMOS bias cells below those. The three lower rows hold the NMOS cells. The first has the input pair's upper devices between the NMOS bias reference and the tail, with the replica halves beyond the tail, the second the input pair's lower devices, and the third the mirror with the output driver beside its output side, which keeps N1 short. The input pair, its lower devices, the fold sources and the mirror are centred on one axis. The compensation array hangs right of the input pair's lower devices and the output driver, beside the first stage and next to the second, upside down so that the spine of CC1's top plates faces the channel where XB runs. Its ring joins VSS through a bridge to the output driver.

Below each row runs a channel with one metal2 track for each net that passes. A net leaves a pin through a via stack to metal3, or to metal4 at a MiM top plate, runs on that metal straight to its track, and climbs from channel to channel on a metal3 riser. Every wire is straight, and the via stacks hold each via with the overlap of its rules on every metal they cross. The router refuses a wire under its layer's minimum width, a pin that the cell doesn't have, and a pin with no room for a via stack clear of the cell's other metal. It then checks the spacing of every wire against the other nets and against the cells' own metal2 to metal4, and the build fails on any finding. VDD and VSS join the guard rings directly, through metal1 straps across the channels and metal1 bridges between cells side by side, with the n-well filled between PMOS cells. There is one substrate net, VSS.

The ports VDD, VSS, INP, INN, OUT and IBIAS are labelled on metal in the top cell. INP, INN and IBIAS leave at the block's left edge, OUT at its right edge, and VDD and VSS are labelled on a supply strap.

`build/mag/nakprim_opamp.mag` refers to its subcells in the same folder, and `build/gds/nakprim_opamp.gds` holds the top cell alone with references to its subcells, written by `scripts/gds_top.py` from Magic's full stream. To read the whole hierarchy into Magic, start Magic in `build/mag` and load `nakprim_opamp`, which reads its subcells from there. To merge the GDS files into one stream for a chip, read them all into one KLayout layout, which joins cells by name, and write it out.

```
cd build/mag && magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc nakprim_opamp
$PYTHON_EXE -c "import glob, klayout.db as db; layout = db.Layout(); [layout.read(path) for path in sorted(glob.glob('build/gds/*.gds'))]; layout.write('nakprim_opamp_chip.gds')"
```

`make lef` writes the op-amp's LEF with its six pins and the rest covered by obstructions. `make pex` extracts the op-amp through `signoff extract`, drops the wiring within VDD and VSS (see Sign-off below) and splits the netlist into files under 50 KB (see Views). `tests/route.test` covers the routing part, and `tests/opamp_layout.test` checks the assembly against the netlist: every device of the netlist has a placed cell, every net that leaves a cell has a wire to every cell it touches, and every ring is joined to the others of its net.

### Views

| view | file | made by |
|---|---|---|
| layout | `build/mag/nakprim_opamp.mag`, `build/gds/nakprim_opamp.gds` | `make layout` |
| abstract | `build/lef/nakprim_opamp.lef` | `make lef` |
| symbol netlist | `build/netlist/nakprim_opamp.spice` | `make netlists` |
| extracted netlist | `build/pex/nakprim_opamp.spice` and the parts it includes | `make pex` |
| macromodel | `build/osdi/nakprim_opamp.osdi`, compiled from `veriloga/nakprim_opamp.va` | `make va` |
| datasheet | `build/datasheet/nakprim_opamp.md` and its pictures | `make datasheet` |

Every built file stays under 50 KB, and `make check` fails on one that does not. The symbol netlist holds the op-amp's ports in order and no devices, for a netlist that uses the op-amp as a black box, such as the LVS netlist of a chip. `scripts/symbol.tcl` writes it from the `.subckt` line of the schematic. To simulate the op-amp, include the schematic, the extracted view or the macromodel.

The extracted op-amp is about 200 KB as one flat netlist, so `make pex` splits it with `scripts/split_netlist.tcl`. The devices go into parts of their own in the order of the flat netlist, and the resistors and capacitors of each net into a part named after the net, such as `nakprim_opamp_wiring_out`. A capacitor goes with the net of its first node. The pieces of a net are renamed from signoff's `NET__ROOTtK` to `NET__tK`, which is unique within the net and keeps the parts small. The top file `build/pex/nakprim_opamp.spice` includes the parts that lie beside it and instances the device parts first. A flattened deck therefore meets the devices in the flat order, and each mismatch sample draws the same values as on the flat netlist. ngspice reads an include relative to the file that holds it, and signoff reads the split view as it reads a flat one. The flat netlist is left in `build/extracted/nakprim_opamp.joined.spice`, beside signoff's own extraction, as the input of the split and not as a view. `make check` fails on a part that a top file includes but that is missing, and on a `build/pex` without any extracted view.

*The split extracted view against the flat one* runs the ac and slew benches on both views at tt and ss_passive_low, each at three temperatures and three supplies, and the offset bench over CI's 40 samples. Every row agrees within 3e-6 of its value, the phase margin and DC gain exactly, and the offset sigma is 1.7747 mV on both.

### Sizing

`blocks/opamp/sizing.tcl` holds the sizing rules (a current density or W/L for each lower device, the ratio m for each upper device, area rules for the matched lower devices) and the equations of the paper. Run as `make sizing`, it sweeps the kit's devices, checks that the netlist holds the sizes that the rules give, runs the schematic and its studies, and writes the report `blocks/opamp/sizing.md`. The report holds every hand figure beside the simulated one, the offset budget, the common-mode window at 0.81 V, the headroom of every device at the extreme points and the planted fault `input_upper_as_lower`. The sizes are typed into the netlist by hand, and `tests/sizing.test` fails if the two disagree. `blocks/opamp/spec.tcl` holds the specification's rows, the design targets and the stability targets (a phase margin of 55 degrees and a gain margin of 10 dB at every locked point and every crossing), and `tests/spec.test` compares it with the locked limits.

### Results after extraction

The ac bench holds the op-amp in a follower at 0.55 V, with IBIAS fed from VDD and 10 pF on OUT. A probe in the feedback path gives the loop gain from two AC runs, one with voltage and one with current injection, and the DC gain is read at 1 Hz. The gain margin is read where the loop's phase first reaches -180 degrees, and a loop whose phase stays above it up to 100 MHz prints that in words. A loop gain that never crosses 0 dB prints 0 kHz and -180 degrees, so that a broken circuit fails its rows on a value. CMRR comes from one AC source at INP and in series with INN, PSRR from the supply alone, both at 10 Hz. The offset bench reads V(OUT) - V(INP) of the follower. Both decks solve with KLU, and the noise run switches back to the default solver, which alone supports noise analysis. `tests/opamp_bench.test` runs both decks on a behavioural model of two or three poles whose figures are worked out by hand.

`signoff run signoff/opamp.toml` runs the benches on the extracted op-amp at the seven corners of the specification and at `ss_passive_low`, the crossing kept in CI, each at -40, 27 and 85 C and 0.81, 0.9 and 0.99 V, 72 points in all. The table gives the worst value of each row from `signoff run signoff/opamp.toml --only spec` on the extracted op-amp at 2fd7ed9, after the CMRR mend, beside the worst of `signoff sim signoff/opamp.toml ac offset slew --schematic` at 769e6d3, which runs the same benches and points on the schematic. The area is the one that `signoff run` reported in `.ci/run` on a clean clone.

| row | limit | extracted | where | schematic | where |
|---|---|---|---|---|---|
| `dc_gain` | at least 80 dB | 97.7 dB | fs, -40 C, 0.81 V | 97.5 dB | fs, -40 C, 0.81 V |
| `ugbw` | at least 150 kHz | 169.1 kHz | tt_passive_high, 85 C, 0.81 V | 168.3 kHz | tt_passive_high, 85 C, 0.81 V |
| `phase_margin` | at least 50 deg | 67.2 deg | ss_passive_low, -40 C, 0.81 V | 77.1 deg | tt_passive_low, 85 C, 0.81 V |
| `supply_current` | at most 1.5 uA | 1.38 uA | fs, -40 C, 0.99 V | 1.39 uA | fs, -40 C, 0.99 V |
| `offset_sigma` | at most 3 mV | 1.45 mV | tt, 40 samples | 1.52 mV | tt, 40 samples |
| `cmrr` | at least 70 dB | 99.8 dB | ff, 85 C, 0.81 V | 99.3 dB | ff, 85 C, 0.81 V |
| `cmrr_mismatch` (our own) | at least 70 dB in every sample | 70.92 dB | tt, sample 31 of 40 | 70.26 dB | tt, sample 7 of 40 |
| `psrr` (stretch) | at least 70 dB | 71.4 dB | fs, -40 C, 0.81 V | 70.8 dB | fs, -40 C, 0.81 V |
| `noise_1k` (stretch) | at most 300 nV/rtHz | 244.8 nV/rtHz | fs, 85 C, 0.81 V | 244.7 nV/rtHz | fs, 85 C, 0.81 V |
| `slew_rise` (stretch) | at least 40 V/ms | 42.08 V/ms in the slew bench's gain of -1, missed in a follower (see Slew) | tt_passive_high, 85 C, 0.81 V | 43.09 V/ms | sf, 85 C, 0.81 V |
| `slew_fall` (stretch) | at least 40 V/ms | 31.89 V/ms, missed | tt_passive_high, 85 C, 0.81 V | 31.61 V/ms, missed | tt_passive_high, 85 C, 0.81 V |
| `area` (stretch) | at most 20,000 um2 | 37,902 um2, missed | bounding box | | |

The offset samples differ between the two runs, since the extracted devices are numbered in another order and draw other mismatch values. The phase margin is the row that extraction moves most. The ac bench also prints the gain margin, which is no row of the specification. The design targets a phase margin of 55 degrees and a gain margin of 10 dB at every point, and the least gain margin is 5.5 dB at ss_passive_low, -40 C, 0.99 V, so that target is not met. *The crossing runs* gives the reason, the attempts and the mend that brought the phase margin from 49.7 to 71.3 degrees at the worst crossing, and the CMRR mend then took it to 67.2 degrees.

### Slew

The slew bench holds the op-amp in an inverting stage of gain -1 around 0.55 V, with 10 pF on OUT. The input steps by 0.2 V in 10 ns, so OUT steps 0.2 V down from 0.55 V and back, each edge with 50 us to settle. The feedback network is an ideal source that holds INN at the mean of the input and OUT, which is what two equal resistors would do, but it neither loads OUT nor forms a pole with the 500 um2 of gate on INN (the input pair and the replica half MR1). Its edges therefore hold for a gain of -1 whose feedback network doesn't load OUT. In a follower OUT also carries that gate capacitance, and the inputs move with the step, so the rising edge is slower. It misses the stretch row at sf, -40 C, 0.81 V, at tt_passive_high, 85 C, 0.81 V and at tt, 27 C, 0.9 V. The deck prints the slew of each edge from 10 to 90 % of 0.2 V, taken from the level before the edge, and the time to settle within 2 mV of the level at the end of its window. An edge that stops short of 90 % fails its measure and voids the run. The transient has a fixed stop time of 102 us and a largest step of 50 ns. On the extracted netlist a run takes about 8 s of one core. Without a shunt of 1e18 ohm at every node it took 59 minutes at tt, 27 C, 0.9 V, at about 55 Newton iterations a time step, and gave slews 0.06 % lower than with the shunt. On the schematic, which runs in seconds either way, the shunt moved the slews by 0.03 % at most.

The two edges are set by different currents. On the rising edge N1 falls until the driver M9 is off, and the output load M10 charges the 10 pF and both compensation capacitors, whose other plates sit at the low-impedance nodes XB and XM, with its fixed current. The edge is a straight line. On the falling edge the driver can sink far more than the 550 nA, so the first stage sets the rate, through the input pair's current into the compensation capacitors. In a gain of -1 the pair sees half the output's error, at most 0.1 V, and its current falls with tanh of that error over 2 n kT/q as the edge goes on, so the edge rounds off towards its end. Integrating dV/dt = (I_tail/C_C) tanh(e/(4 n kT/q)) from an error of 0.18 V to 0.02 V gives the 10 to 90 % time. The inputs below are those of the sizing report at tt, 27 C, 0.9 V, with n = 1.331 and the 214 fF of a MiM unit, and the extracted edges those of `signoff run signoff/opamp.toml --only spec` at 2fd7ed9.

| edge | hand form | hand | extracted, tt, 27 C, 0.9 V |
|---|---|---|---|
| rise | I_10 / (C_L + C_C), 561 nA into 12.35 pF | 45.4 V/ms | 43.69 V/ms |
| fall, tail current at full switching | I_T / C_C, 204 nA into 2.354 pF | 86.7 V/ms | 42.84 V/ms |
| fall, pair current as the error shrinks | 0.16 V / (C_C 4 n kT/q / I_T ln(sinh(0.18/k) / sinh(0.02/k))), k = 4 n kT/q | 40.9 V/ms | 42.84 V/ms |

The rising edge matches the output stage's current within 4 %. The falling edge is half what the full tail current would give, since the pair never switches fully, and the hand form that follows the pair's current matches it within 5 %. The output stage's current sets no bound on the falling edge. The falling edge therefore scales with the first stage's bandwidth, I_T/(C_C 4 n kT/q). It misses the stretch row at 21 of the 72 points, at every process at 85 C, where kT/q is 19 % larger than at 27 C, and with high passives at 27 and 85 C, least 31.89 V/ms at tt_passive_high, 85 C, 0.81 V. In the bench's gain of -1 the rising edge holds the row at every point, least 42.08 V/ms at the same point. Before the CMRR mend it missed at ss and sf, -40 C, 0.81 V, by 0.25 V/ms at most. Settling to 2 mV takes 5.5 to 10.7 us on the falling edge and 7.0 to 10.0 us on the rising edge over the 72 points. `tests/slew_bench.test` runs the deck on behavioural op-amps whose edges, settling time and failures are worked out by hand, and holds the hand figures of the table against the extracted edges at tt within 20 %. The full-tail figure of the falling edge misses that, and the case is a listed miss.

### Mismatch

`make mc` runs a bench on the extracted op-amp under mismatch, N samples with seeds 1 to N, through `signoff sim`, and writes a report with the mean, sigma, 3-sigma, least and greatest sample, a normality check, a CSV of every sample and a histogram into `build/mc`. It is not part of CI. The offset bench runs at tt with CI's configuration, so its first 40 samples are those of the `offset_sigma` row, and `make mc BENCH=ac CORNER=... TEMP=... VDD=...` runs the ac bench at one point with the sampled rows of `doc/studies/mc_opamp.toml`. A sample that is missing or garbled fails the study, and so do an N under 2, a garbled N and a missing extracted netlist.

| figure | samples | result |
|---|---|---|
| offset sigma at tt | 500 | 1.415 mV, 3-sigma 4.246 mV, normal by the Jarque-Bera test |
| offset sigma at tt, samples 1 to 40 | 40 | 1.450 mV, equal to signoff's figure |
| least phase margin at ss_passive_low, -40 C, 0.81 V | 40 | 63.98 deg, mean 66.89, sigma 1.42 |
| CMRR at tt | 40 | least 70.92 dB, mean 82.68 dB, none under 70 dB |

Every sample holds the phase margin, UGBW, DC gain, supply current and CMRR rows at both points run. The specification judges its CMRR row without mismatch, so `signoff/opamp.toml` adds a design row of our own, `cmrr_mismatch`, which holds every one of the 40 samples at tt to the same 70 dB. Before the CMRR mend 24 of those samples were under 70 dB, least 58.1 dB. `tclsh doc/studies/cmrr_mc.tcl -samples 40` reads each sample's operating point from a copy of its own deck and sets the estimate 2 g_m r_T / (a_T e) beside its CMRR, in *Common-mode rejection under mismatch, sample by sample*. *The op-amp under mismatch* gives the runs, the full tables, the mechanism, the mend and what it leaves open at sf, -40 C, 0.81 V, and *CMRR attempts* the other ways that were tried. The findings are rows 14.4 and 22.1 to 22.4 of the design review.

### Macromodel

`veriloga/nakprim_opamp.va` is a behavioural model of the op-amp in Verilog-A for system simulation, with the ports of the schematic in their order. Its parameters are fitted to the extracted op-amp at tt, 27 C and 0.9 V and are written to `veriloga/nakprim_opamp_params.va`, which the model includes, so that the compiled model carries the fitted values as its defaults.

| part | how the model holds it |
|---|---|
| loop | the DC gain over the dominant pole and the non-dominant pair 1 + s/w2 + s^2/(w2 wz), where w2 is the pole at OUT and wz the frequency of eq. 9, as the hand figure of the phase margin forms them |
| falling edge | the input pair's current into the compensation, a tanh of the input voltage that saturates at the pair's full slew |
| rising edge | the output sources at most a fixed current and sinks without a limit |
| input offset | the instance parameter `offset`, zero by default |
| common-mode range and output swing | smooth limits whose DC gain falls to 80 dB at the edges that the range bench gives |
| IBIAS | an exponential diode that sinks 100 nA at 0.380 V, 39.5 mV for each factor of e, as fitted at a0d8bd7 |
| supply current | the extracted current less the bias, drawn from VDD in proportion to the current that IBIAS sinks |

`make macromodel` runs the ac, slew and range benches and the deck `blocks/opamp/macromodel_bias.sp`, which prints the voltage at IBIAS and its slope, on the extracted op-amp at tt, 27 C, 0.9 V through `signoff sim` with `blocks/opamp/macromodel.toml`. It fits the model and writes the parameter file with the extracted figures that the model is held against and the run that made them. At a0d8bd7 it took 51 s on three cores, most of it in the 40 mismatch samples that the ac bench runs for the row `cmrr_mismatch`, which the fit does not read. It is not part of CI. A figure that is missing or garbled in a run log fails it with the figure's name.

The gain, both poles and the zero come from the ac bench's loop gain, by least squares on its magnitude and phase from 1 Hz to the first point past -180 degrees. The crossing of the fine sweep counts as a hundred of those points, since an even fit put the crossing 8 % low. A real second pole and a left-half-plane zero can't follow this loop. Near the crossing its gain stands above the one-pole line while its phase lags, which only a peaked pair gives, and fits of a real pole and a zero that held the crossing and the phase margin pushed the zero to infinity. The source current is the rising edge times the bench's 10 pF. The pair's full slew is searched on the model in the slew bench, since the model's peaking speeds its falling edge beyond any closed form, and the script fails if the fitted model's edges are more than 1 % off the extracted ones.

`make va` compiles the model with OpenVAF into `build/osdi/nakprim_opamp.osdi`. In ngspice the model is loaded with `pre_osdi build/osdi/nakprim_opamp.osdi` in the .control section, or with the line `osdi build/osdi/nakprim_opamp.osdi` in a .spiceinit, and `veriloga/nakprim_opamp.spice` gives the subcircuit `nakprim_opamp` that holds it, so that a bench's instance stays as it is.

```
.include veriloga/nakprim_opamp.spice
xdut vdd 0 inp inn out ibias nakprim_opamp offset=1m
```

The table compares the model with the extracted op-amp at tt, 27 C, 0.9 V. The extracted figures come from `make macromodel` at a0d8bd7. The model's come from the ac, slew and range benches on the compiled model at 0.9 V, built as in `tests/macromodel.test`, which holds the first six figures within the tolerances given.

| figure | extracted | model | held within |
|---|---|---|---|
| DC gain at 1 Hz | 103.47 dB | 103.63 dB | 1 dB |
| UGBW | 230.2 kHz | 222.9 kHz | 10 % |
| phase margin | 75.82 deg | 76.69 deg | 5 deg |
| supply current | 1.3195 uA | 1.3195 uA | 2 % |
| rising slew | 43.69 V/ms | 43.69 V/ms | 15 % |
| falling slew | 42.84 V/ms | 42.84 V/ms | 15 % |
| gain margin | 6.24 dB | 6.26 dB | not held |
| settling to 2 mV, rising and falling | 9.38 and 7.87 us | 7.76 and 7.61 us | not held |
| common-mode range | 0.029 V to the supply | 0.030 V to the supply | not held |
| output swing | 0.088 to 0.810 V | 0.094 to 0.789 V | not held |

The test also runs the script on fixture logs of that run, where a missing or garbled figure must fail and the parameters must be those committed, and holds each parameter within a factor of 1.4 of a hand figure, which a factor of 2 breaks. At a0d8bd7 `pole2` and `common_mode_low` miss their hand figures, and `tests/misses.txt` lists the three failing cases with their reasons.

| parameter | fitted | hand form | hand |
|---|---|---|---|
| `gain` | 107.2 dB | the schematic's gain at 10 mHz in the sizing report, a second simulation | 107.5 dB |
| `pole1` | 0.892 Hz | g_m1/(2 pi C_C) over the fitted gain, g_m1 = I_T/(2 n kT/q) | 0.852 Hz |
| `pole2` | 1.07 MHz | g_m9 C_C/(C_N1 C_L), the pole at OUT | 2.51 MHz |
| `zero` | 419 kHz | g_mc/(C_C2 + C_XM), eq. 9 | 420 kHz |
| `pair_slew` | 67.8 V/ms | I_T/C_C | 84.8 V/ms |
| `source_current` | 437 nA | I_10 C_L/(C_L + C_C) | 452 nA |
| `bias_voltage` | 0.3799 V | the schematic in the same deck, a second simulation | 0.3799 V |
| `bias_slope` | 39.5 mV | n kT/q | 34.4 mV |
| `supply_current` | 1.320 uA | the sum of the branches | 1.28 uA |
| `common_mode_low` | 0.029 V | the schematic in the range bench, a second simulation | 0.029 V |
| `swing_low`, `swing_headroom` | 87.7 and 89.7 mV | kT/q ln(I_10/(kT/q (A/10^4 - 1) g_out)), the driver or load as one subthreshold device of 561 nA, with A the schematic's gain and g_out that of the driver and load composites | 71.8 mV |

The fitted column comes from `make macromodel` at a0d8bd7. The small-signal figures are those of the hand figure of the phase margin, run at tt on the extracted netlist of that run, and the currents and n are the sizing report's. The schematic's bias voltage and lower common-mode edge come from `signoff sim blocks/opamp/macromodel.toml bias range --schematic --corner tt --at temp=27 --at vdd=0.9 -j 2` at 0c17283. With the replica, the tail and the fold sources fall together as the common mode falls, so the gain holds 80 dB down to 0.029 V at tt. The extracted gain holds up to the supply, so the model puts its upper common-mode edge 0.1 V above VDD.

The model is fitted at one point. Its loop and edges don't follow process, temperature, supply or bias current, and only the edges of its ranges move with VDD. Its output is a source of 100 ohm behind the fitted pair, so its poles don't follow the load, and its rising edge scales with 1/C_L where the op-amp's scales with 1/(C_L + C_C). It has no noise, no mismatch beyond the offset, no input capacitance or current, and no finite CMRR or PSRR (262 and 113 dB against the extracted 117 and 99 dB at a0d8bd7). On the rising edge the extracted op-amp overshoots by 42 mV and the model by 15 mV, so the model settles sooner.

### Crossings

`make crossings` runs the ac bench at the 40 crossings of process, passives, temperature and supply that the locked corners leave out, and the primitive samples' benches at 20, on the extracted netlists, and writes *Crossing runs after extraction* with the run that made it. It is not part of CI. Before the CMRR mend every binding row held at every crossing, and the least phase margin was at `ss_passive_low`, -40 C, 0.81 V, which CI therefore keeps. After the mend, `make crossings` at ea3dd08 (with the study's own change, which asks for no mismatch samples) finds every binding row held again, but the least phase margin is 64.66 degrees at `sf_passive_low`, -40 C, 0.81 V, 2.5 degrees under `ss_passive_low`'s 67.2 degrees, and the least gain margin 5.42 dB at `sf_passive_low`, -40 C, 0.99 V. CI does not run `sf_passive_low`. *The crossing runs* gives the findings, and `doc/studies/phase_margin_hand.tcl` works out the phase margin by hand at that point. It reads the fingers from a flat netlist, so give it `build/extracted/nakprim_opamp.joined.spice` rather than the split view.

The area is that of the bounding box. The cells alone take about 19,350 um2 after the CMRR mend (17,900 um2 before), which leaves almost nothing of the 20,000 um2 for the channels and gaps, so the compact cells must come first. The MiM array spends 35 units of area on 11 units of capacitance, the output load and fold sources leave much of their n-well empty beside their upper rows, and the mirror's long lower row sets the width of the lowest row.

The planted fault `input_upper_as_lower` passes the gain row. Since the CMRR mend it gives the upper devices the lower ones' 10/3 um fingers, which raises the gain. After extraction its least gain is 99.9 dB at ss, 85 C, 0.81 V against 97.7 dB without it at fs, -40 C, 0.81 V (`signoff sim signoff/opamp.toml ac` on a copy of 202cf57 with the fault's patch), so it stays on the list of open items. `doc/studies/input_upper_as_lower.rst` gives the schematic's figures and the variants that were tried.

### Datasheet

`make datasheet` writes the op-amp's datasheet, `build/datasheet/nakprim_opamp.md`, with its plots and the layout picture beside it as PNG files. It reads the last `signoff run signoff/opamp.toml` from `build/signoff/opamp`, its report, values and table and the run folders of the ac, slew and offset benches, and never starts that run itself. From them it gives the specification table with the typical value at tt, 27 C, 0.9 V and the worst value with its point, the loop gain at tt and at the point of least phase margin, the slew step at tt and the histogram of the 40 offset samples, beside the 500-sample sigma of *The op-amp under mismatch*. It also takes the layout picture from `make pictures` and runs the range bench. A row of mismatch samples, such as `cmrr_mismatch`, is given with the mean of its samples as the typical value and its least sample as the worst. The layout picture is narrowed from 900 px in steps of 100 px until it is under 50 KB, and fails at 600 px. The generator, `scripts/datasheet.py`, runs under `PLOT_PYTHON` (default `/usr/bin/python3`). A missing or garbled input fails it with the file's name, and so does an input of the sign-off run that has changed since the run. Every figure names the run that made it. `tests/datasheet.test` runs it on the small run under `tests/fixtures/datasheet`.

The range bench, `benches/range.sp`, holds OUT with a servo on INN and reads the DC gain, from the input error to OUT at 1 mHz, far below the dominant pole. The input common-mode range ends where that gain falls under 80 dB, the limit of the gain row, with OUT at 0.55 V, and the output swing ends there with both inputs at 0.55 V. A common-mode range whose gain holds up to the supply ends at the supply. No row uses the bench, so `make datasheet` runs it through `signoff sim` with `blocks/opamp/datasheet.toml`, which includes `signoff/opamp.toml` and adds the bench, at every corner, temperature and supply of the specification and `ss_passive_low`, 72 points. `tests/range_bench.test` runs it on behavioural op-amps whose four edges are worked out by hand and holds each within 3 mV.

signoff runs its decks in ngspice's compatibility mode hsa, under which every DC point of this op-amp needs gmin stepping, also inside a sweep, at about 0.45 s a point. A first form of the bench swept each range in 5 mV steps and took 144 to 220 s a run, against 3 to 5 s outside that mode. The bench therefore finds each edge from its rail inwards by six steps of regula falsi on the gain, and a run takes about 8 s of one core. Its edges agreed with those of the sweep within 0.3 mV at sf, 27 C, 0.99 V. In `.ci/run` on a clean clone at ea3dd08, after the CMRR mend, the range bench gave these figures.

| figure | value | where |
|---|---|---|
| narrowest input common-mode range | 0.190 to 0.810 V | fs, -40 C, 0.81 V |
| narrowest output swing | 0.114 to 0.692 V | fs, 85 C, 0.81 V |
| input common-mode range at tt | 0.029 to 0.900 V | tt, 27 C, 0.9 V |
| output swing at tt | 0.088 to 0.810 V | tt, 27 C, 0.9 V |

The lower edge of the common-mode range is highest at -40 C and with slow PMOS. Below the tail's saturation the replica lowers the fold sources' current with the tail's, so the gain falls off slowly, and the lower edge at fs, -40 C, 0.81 V is 0.190 V against 0.350 V before the mend. The output swing is narrowest at 85 C and 0.81 V. The common-mode range holds up to the supply at all 72 points. Only the gain row holds over these ranges. The common-mode window of the sizing report also keeps 4 kT/q across the tail and the output devices, and is narrower. Below that window the bias falls with the common mode, and the unity-gain frequency falls far under its row, so the op-amp is used inside that window.

## Set-up and use

The project needs Magic, netgen, ngspice, KLayout, OpenVAF, tclsh with tcllib and tcltest, GNU make, the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`. The datasheet's plots need matplotlib for Debian's `/usr/bin/python3`, which `.ci/run` installs from Debian as `python3-matplotlib`. Two commands do all the work.

| command | what it does |
|---|---|
| `make` | builds every layout and netlist into `build/`, runs the ring and dummy check, runs `signoff run` on `signoff/primitives.toml` and `signoff/opamp.toml`, and then builds the macromodel and the datasheet |
| `make test` | runs the unit tests under `tests/`, ending in a line `N passed, N failed` |

The last line of `signoff run` gives the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which `.ci/run` prints.

Other targets are `make cells` (the primitive cells alone), `make layout` (the cells and the op-amp), `make pex` (the op-amp's extracted netlist for the benches), `make netlists`, `make lef` (the LEF view of every cell from Magic, with the labelled port metal as pins and the rest as obstructions), `make check` (the layout checks above, the parts of the extracted view, and the 50 KB limit on every file in `build/mag`, `build/gds`, `build/netlist`, `build/lef` and `build/pex`, and in `build/osdi` and `build/datasheet` where they are built, after `make pex`), `make va` and `make macromodel` (the macromodel and its fit, see Macromodel), `make datasheet` (see Datasheet), `make pictures` (a PNG of each cell and of the op-amp in `build/pictures`, in the kit's own layer colours), `make sizing` (the sizing report and the fault study, a few minutes of ngspice on `WORKERS` cores), `make crossings` (the crossing study above, outside CI, about ten minutes on four cores), `make mc` (the mismatch study above, `N=500` samples of the offset by default, about two minutes on six cores) and `make fixtures` (the paper's comparison table, copied by command from the shared reference copy).

## Sign-off

### Primitives

`signoff/primitives.toml` lists every sample cell and every op-amp cell, and includes the locked specification `signoff/primitives.limits.toml`. Each cell is judged alone in DRC, LVS, extraction and LEF. The files under `signoff/` that end in `.limits.toml` are copies of the locked specification and are never edited here. Four benches measure the specification's rows on the extracted samples.

| bench | sample | what it does |
|---|---|---|
| `benches/composite.sp` | `composite_nfet`, `composite_pfet` | finds the gate voltage for the row's current with 0.3 V across the composite and reads g_m and g_ds from two AC runs at 1 Hz |
| `benches/mirror.sp` | `mirror_nfet` | feeds 100 nA into IN from the supply, holds OUT at 0.3 V and prints the magnitude of I_out/I_in - 1 |
| `benches/pair_mc.sp` | `centroid_nfet` | feeds 100 nA into each diode-connected device and prints V(GA) - V(GB), which signoff runs over 40 fixed-seed mismatch samples |

The worst values below come from `signoff run signoff/primitives.toml` on the extracted samples at the three primitive corners, which ended SIGNOFF OPEN with only the two bare-ring LVS items open.

| row | limit | worst value | corner |
|---|---|---|---|
| `composite_n_gain` | at least 50 dB | 57.0 dB | ss_cold |
| `composite_p_gain` | at least 50 dB | 52.4 dB | ff_hot |
| `mirror_ratio` | at most 2 % | 0.62 % | ss_cold |
| `pair_offset_sigma` | at most 2 mV | 1.11 mV sigma | tt, 40 samples |

The tests compare each bench with a second figure at one point. `tests/mirror_bench.test` predicts the mirror's error from the output conductance of the output composite, swept apart, times the step from the diode voltage to 0.3 V, sign included, and requires agreement within 5 % at each corner. `tests/pair_bench.test` compares each of six samples with the offset worked out from the fingers' own threshold draws, and the sigma of 200 copies with sqrt(2) times the kit's coefficient of 5.456 mV um over the square root of 40 um2, which is 1.22 mV, within 20 %.

The bare ring samples can't pass signoff's LVS, which refuses a cell with no device. That item stays open with a reason that starts with 'tool:', and DRC and `make check` stand in for it. The planted fault `pair_poly_spacing` cuts the finger pitch of the centroid pairs under the poly spacing rule and must fail DRC, and `ring_segment_deleted` leaves out one side of every guard ring and must fail `make check`.

### Op-amp

`signoff/opamp.toml` judges `nakprim_opamp` from `build/mag/nakprim_opamp.mag`, with its subcells read from `build/mag`, in DRC, LVS, extraction and LEF, and runs the benches on the extracted netlist. That netlist is signoff's own R+C extraction, written by `signoff extract`, with the wiring resistors and capacitors within VDD and VSS dropped by `scripts/join_supplies.tcl` and the rest split into files under 50 KB by `scripts/split_netlist.tcl` (see Views). The supplies' 4,900 or so such elements made each ac run about five times slower, which would have taken CI past its hour. `doc/studies/supply_wiring.tcl` runs the ac bench on both netlists at ss, -40 C and 0.81 V and writes *The ac bench with and without the supplies' wiring*, where every figure agrees within 0.3 %. The study needs a built extraction and is not part of `make test`. Signoff checks that the netlist matches the schematic and holds at least half of Magic's capacitance.

Four faults are planted in the op-amp. `compensation_tenth` cuts the MiM units of CC1 and CC2 to a tenth of their area and must fail the phase margin. `mirror_short_lvs` and `mirror_short_gain` take the mirror's output pin N1 onto the route of MD and must fail LVS and the DC gain. signoff simulates a project's own extraction only when it matches the schematic, which a short never does, so the build of `mirror_short_gain` drops the extracted path from the configuration in the fault's copy, and its row runs on signoff's own extraction. That copy also sets the parasitics to capacitance alone. With the resistors of the supply wiring, an ac run of the faulted layout took 65 s at tt, 85 C and 0.99 V against 4 s without them, and the fault took CI past 45 minutes by itself. The short takes the loop gain at 1 Hz to -95 dB with the resistors and -89 dB without, far under the row's 80 dB either way. `input_upper_as_lower` makes the input pair's upper devices equal to the lower ones and is meant to fail the DC gain, but it does not (see Results after extraction). `tests/faults.test` checks that every patch still applies to the tree without fuzz.

### Open items

`signoff/pending` lists every row that is not met yet, with its reason, and `.ci/run` prints it at the end. Rows of the locked list under `../shared/lock` may be dropped or narrowed here but not added to, except rows whose reason starts with 'tool:'. A row is dropped once nothing fails under it. The rows fall into these groups.

| group | keys | what it stands for |
|---|---|---|
| primitive library | `primitives:lvs:ring_*` | the bare ring samples, which signoff's LVS can't judge ('tool:' rows) |
| op-amp | `opamp:faults:*` | a planted fault that its row does not catch |
| stretch rows | `nakprim:stretch:*` | a stretch row of the specification that is missed, with its worst figure where a bench of the project measures it |
| targets | `nakprim:target:*` | a target of our own that analysis and three recorded attempts showed out of reach, with the best figure and where the attempts are written |
| neuron | `lif:*`, `nakprim:lif:*` | the next release's leaky integrate-and-fire neuron, whose specification `signoff/lif.limits.toml` is locked, and each of its parts, faults, views and studies |
| synapse | `dpi:*`, `nakprim:dpi:*` | the differential-pair-integrator synapse, whose specification is locked only once a topology is shown to hold its rows |
| SG13G2 | `primitives_sg13g2:*`, `nakprim:sg13g2:*` | the primitive set on SG13G2, with its locked specification `signoff/primitives_sg13g2.limits.toml`, its kit file and two rules that we measure ourselves |
| next release | `nakprim:next:*` | the three blocks above as a whole |

The design row `cmrr_mismatch` of `signoff/opamp.toml` (see Mismatch) is met, so its locked row `opamp:spec:cmrr_mismatch` is not listed.

## Layout of the repository

| folder | contents |
|---|---|
| `nakprim/` | the Tcl package: kit file, cell dicts, the shared row and ring geometry, one file per primitive, painting, netlists, routing, the layout checks |
| `cells/` | one dict file per primitive instance |
| `scripts/` | the drivers that make runs in Magic, tclsh and KLayout |
| `blocks/opamp/` | the op-amp's hand-written netlist, placement and assembly, sizing script, specification table and figures of merit |
| `benches/` | ngspice decks |
| `signoff/` | configurations, locked specification copies, open items |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | the design review table and studies |
