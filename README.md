# nakprim

nakprim is a Tcl library that draws matched analog structures in Magic for SKY130. It is meant for mixed-signal groups who build nanowatt neuromorphic and sensor chips and want matched, DRC-clean structures that they can script. Its proof block is a two-stage composite-cascode op-amp with indirect compensation, at 0.9 V and 100 nA bias, after *Gain and Bandwidth Enhancement in CMOS Low-Voltage Low-Power Operational Amplifiers*.

Every primitive instance is a Tcl dict in a file of its own under `cells/`. The package `nakprim` checks the dict, paints the geometry with Magic's own commands from the rule values in `nakprim/kit/sky130.tcl`, and writes the cell's SPICE netlist, which LVS compares against and which users get as its symbol netlist.

## Primitives

| primitive | contents | sample cells |
|---|---|---|
| `guard_ring` | a closed tap ring of given inner size, ptap tied to VSS or ntap in an n-well tied to VDD | `ring_ptap`, `ring_ntap` |
| `composite_pair` | the lower and upper device of a composite cascode, gates joined, the internal node X on metal1, rows with dummies inside a guard ring | `composite_nfet`, `composite_pfet` |

A composite pair has the ports `D G X S` and the ring's net (`VSS` or `VDD`), in that order. The current mirror, the common-centroid pair and the MiM array are not built yet.

### Cell dicts

| key | values |
|---|---|
| `primitive` | `guard_ring` or `composite_pair` |
| `kit` | `sky130` |
| `device` | `nfet_01v8_lvt` or `pfet_01v8_lvt` |
| `pattern` | `interdigitated` (a composite pair has one device a row) |
| `dummies` | dummy fingers at each row end, at least 1 |
| `ring` | `ptap` around NMOS, `ntap` around PMOS |
| `lower`, `upper` | a dict of `w`, `l` (finger width and length in um), `fingers`, `m` and `nets` (`d`, `g`, `s`) |
| `width`, `height` | the inner size of a bare ring in um |

A dict with a missing or unknown key, an unknown device or kit, a W or L under the device's minimum, a length off the 5 nm grid, an odd number of fingers in a row, a pattern the device count can't make, or a matched group without dummies or ring is refused. The error names the key, and nothing is drawn.

### Drawing

A device row is one diffusion strip crossed by poly fingers at a pitch of L + 0.28 um. Each row end has dummy fingers whose gates are tied through poly contacts and local interconnect to the source, which is the row's outer diffusion, so that LVS drops them as shorted devices. Sources strap on metal1 above a row, drains below it, and the gate bus runs in poly and local interconnect below the row to a metal1 pin at its left end. GDS is written with Magic's default contact output, cut by cut. Diffusion and tap contacts are therefore spread 1 to 2 um apart, which keeps every built file under 50 KB. At nanoampere currents their resistance does not matter.

## Op-amp

`nakprim_opamp` is the two-stage op-amp of the plan: an NMOS composite input pair folded into PMOS composite fold sources and PMOS cascodes, an NMOS composite mirror that gives the first-stage output N1, and a composite output stage of 600 nA. CC1 returns from OUT to the fold node XB and CC2 to the internal node XM of the mirror's output device. The bias reference takes 100 nA at IBIAS, and every branch is a copy of it. So far the op-amp exists as a schematic, `blocks/opamp/nakprim_opamp.spice`, and its layout is not drawn yet.

| port | meaning |
|---|---|
| VDD, VSS | supply, 0.81 to 0.99 V, and ground |
| INP, INN | non-inverting and inverting inputs |
| OUT | output, for 10 pF |
| IBIAS | 100 nA sunk into the op-amp from a source at VDD |

### Sizing

`blocks/opamp/sizing.tcl` holds the sizing rules (a current density or W/L for each lower device, the ratio m for each upper device, area rules for the matched lower devices) and the equations of the paper. Run as `make sizing`, it sweeps the kit's devices, checks that the netlist holds the sizes that the rules give, runs the schematic and its studies, and writes the report `blocks/opamp/sizing.md`. The report holds every hand figure beside the simulated one, the offset budget, the common-mode window at 0.81 V, the headroom of every device at the extreme points and the planted fault `input_upper_as_lower`. The sizes are typed into the netlist by hand, and `tests/sizing.test` fails if the two disagree. `blocks/opamp/spec.tcl` holds the specification's rows and the design targets, and `tests/spec.test` compares it with the locked limits.

### Results on the schematic

The ac bench holds the op-amp in a follower at 0.55 V, with IBIAS fed from VDD and 10 pF on OUT. A probe in the feedback path gives the loop gain from two AC runs, one with voltage and one with current injection, and the DC gain is read at 1 Hz. A loop gain that never crosses 0 dB prints 0 kHz and -180 degrees, so that a broken circuit fails its rows on a value. CMRR comes from one AC source at INP and in series with INN, PSRR from the supply alone, both at 10 Hz. The offset bench reads V(OUT) - V(INP) of the follower. `tests/opamp_bench.test` runs both decks on a two-pole behavioural model whose figures are worked out by hand.

`signoff run signoff/opamp.toml` runs the benches `benches/ac.sp` and `benches/offset.sp` on the schematic at the seven corners of the specification, each at -40, 27 and 85 C and 0.81, 0.9 and 0.99 V. With no layout yet, signoff reports the rows as met on the schematic and leaves them open. The worst values of that run are below.

| row | limit | worst value | where |
|---|---|---|---|
| `dc_gain` | at least 80 dB | 101.4 dB | fs, 85 C, 0.81 V |
| `ugbw` | at least 150 kHz | 194.5 kHz | tt_passive_high, 85 C, 0.99 V |
| `phase_margin` | at least 50 deg | 69.9 deg | tt_passive_low, -40 C, 0.81 V |
| `supply_current` | at most 1.5 uA | 1.33 uA | fs, 85 C, 0.99 V |
| `offset_sigma` | at most 3 mV | 1.31 mV | tt, 40 samples |
| `cmrr` | at least 70 dB | 83.8 dB | fs, -40 C, 0.99 V |
| `psrr` (stretch) | at least 70 dB | 63.5 dB, missed | fs, -40 C, 0.81 V |
| `noise_1k` (stretch) | at most 300 nV/rtHz | 216.8 nV/rtHz | fs, 85 C, 0.99 V |

The slew rows have no bench yet, and the area row waits for the layout. The planted fault `input_upper_as_lower` costs 1 dB at most on the schematic and passes the gain row. `doc/studies/input_upper_as_lower.rst` gives the figures and the variants that were tried.

## Set-up and use

The project needs Magic, netgen, ngspice, KLayout, OpenVAF, tclsh with tcllib and tcltest, GNU make, the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`. Two commands do all the work.

| command | what it does |
|---|---|
| `make` | builds every layout and netlist into `build/`, runs the ring and dummy check, and runs `signoff run` on `signoff/primitives.toml` and `signoff/opamp.toml` |
| `make test` | runs the unit tests under `tests/`, ending in a line `N passed, N failed` |

The last line of `signoff run` gives the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which `.ci/run` prints.

Other targets are `make layout`, `make netlists`, `make check` (the ring and dummy check and the 50 KB limit on every built file), `make pictures` (a PNG of each cell in `build/pictures`), `make sizing` (the sizing report and the fault study, a few minutes of ngspice on `WORKERS` cores) and `make fixtures` (the paper's comparison table, copied by command from the shared reference copy).

## Sign-off

`signoff/primitives.toml` lists the sample cells and includes the locked specification `signoff/primitives.limits.toml`. The rows `composite_n_gain` and `composite_p_gain` are measured on the extracted composite samples by `benches/composite.sp`, which finds the gate voltage for the row's current with 0.3 V across the composite and reads g_m and g_ds from two AC runs at 1 Hz. The files under `signoff/` that end in `.limits.toml` are copies of the locked specification and are never edited here.

The worst values below come from `signoff run signoff/primitives.toml` on the extracted samples at the three primitive corners.

| row | limit | worst value | corner |
|---|---|---|---|
| `composite_n_gain` | at least 50 dB | 57.0 dB | ss_cold |
| `composite_p_gain` | at least 50 dB | 52.4 dB | ff_hot |

The bare ring samples can't pass signoff's LVS, which refuses a cell with no device. That item stays open with a reason that starts with 'tool:', and DRC and `make check` stand in for it.

## Layout of the repository

| folder | contents |
|---|---|
| `nakprim/` | the Tcl package: kit file, cell dicts, geometry, painting, netlists, the ring and dummy check |
| `cells/` | one dict file per primitive instance |
| `scripts/` | the drivers that make runs in Magic, tclsh and KLayout |
| `blocks/opamp/` | the op-amp's hand-written netlist, sizing script, specification table and figures of merit |
| `benches/` | ngspice decks |
| `signoff/` | configurations, locked specification copies, open items |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | the design review table and studies |
