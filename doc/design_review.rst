Design review
=============

The plan of the op-amp was reviewed once before any design work. The review found ten
faults, and the plan was changed to answer each of them without easing any requirement.
This document lists each finding with its severity, the answer in the plan and the test
or run that shows the answer holds. Runs done so far are given with their results. The
others belong to work not done yet, so each is named by its open item in
``signoff/pending``, and the item stays open until the run passes. The figures in the first table come from the review's own ngspice runs,
recorded in *Design review of the op-amp plan*. They were not run again for this table.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - The first plan gave each composite 0.12 V, of which the lower device by itself
       takes 0.08 to 0.15 V, so the upper device was pushed out of saturation. At tt,
       27 C the fold sources had 15 mV left and the schematic gain dropped to 98 dB
       from 111 dB. The output load had 0.04 V left at 0.81 V and 85 C, where the gain
       was 76 to 78 dB, below the 80 dB row.
     - serious
     - Every composite is budgeted at V_X plus 4 kT/q, from 0.14 V (-40 C) to 0.22 V
       (85 C), and a replica cascode bias holds the fold nodes that far below VDD
       (the plan, section Operating point and headroom). The gain targets are 105 dB
       or more at tt, 27 C, 0.9 V and 85 dB or more where the window run is worst
       (the plan, section Gain, bandwidth and stability).
     - The sizing report (*Sizing of nakprim_opamp*, section Headroom). Every device
       holds at fs, -40 C, 0.81 V, at sf, 85 C, 0.81 V and at sf, -40 C, 0.81 V, the
       least margin being 2 mV (M6 at fs, -40 C). The schematic's least gain is
       101.4 dB, at fs, 85 C, 0.81 V. Then ``opamp:spec:dc_gain`` on the extracted
       layout.
   * - 2
     - With the full composite budget the follower had no common-mode window at
       0.81 V. A composite tail at fs, -40 C needed V_CM of 0.58 V or more, while the
       output load at 85 C let OUT rise only to 0.54 to 0.59 V, so the V_CM of
       0.6 V then planned failed at one end.
     - serious
     - The tail is one long device, since the specification asks for composites only
       in the pair, the output stage and the loads. This lowers the input floor to
       about 0.51 V. All benches hold the inputs at 0.55 V, and the simulated window
       must contain that level with 25 mV to spare at each end.
     - The sizing report, section Common-mode window. At 0.81 V, 0.55 V sits at
       least 30 mV inside the window (fs, -40 C, where the tail sets the low
       edge) at every corner and at -40, 27 and 85 C.
   * - 3
     - The planted fault input_upper_as_lower costs the folded stage only 0.7 to
       1.6 dB, from 111.0 dB down to 109.4 dB at tt and from 90.1 dB down to
       88.6 dB at ff, 85 C, 0.81 V. The cascodes shield the pair's output
       resistance, which sits in parallel with the fold sources, and the mirror sets
       N1. The fault passes the 80 dB row.
     - serious
     - No fix that weakens the design. An unfolded stage would catch the fault, but it
       leaves no common-mode window at 0.81 V and -40 C. The sizing work compares the
       design with a cascoded pull-down at N1 and with quieter fold sources, and keeps
       the stronger one. If the fault still passes, it is kept on the pending list
       as a known miss, with the gain figures that explain it.
     - The sizing report, section Planted fault input_upper_as_lower, and *Planted
       fault input_upper_as_lower on the schematic*. The fault costs 1 dB at most
       and leaves 100.8 dB, and neither variant catches it, so the design is kept
       and ``nakprim:fault:input_upper_as_lower`` stays open with the figures. Then
       ``opamp:faults:input_upper_as_lower`` on the layout.
   * - 4
     - The 20 um2 area rule, applied to a whole composite, left about 8 um2 in the
       lower device that sets the current. A 40-sample tt_mm run gave a sigma of
       3.9 mV, and 20 um2 per lower device still gave 2.5 mV. An estimate built on
       the kit's mismatch coefficients came to 4.5 to 4.8 mV, most of it from the
       fold sources.
     - serious
     - Area rules apply to lower devices. Each lower device gets about 300 um2 in the
       fold sources, 90 um2 in the mirror and 40 um2 in the input pair, for about
       1.5 mV in all, within the area row. The second review changes how the fold
       sources reach their share (see below).
     - The sizing report, section Offset budget, and signoff's 40-sample run on the
       schematic, 1.39 mV by the budget and 1.31 mV sigma simulated. Then
       ``opamp:spec:offset_sigma`` on the layout.
   * - 5
     - With the mirror_short_gain fault OUT sits at a rail and the loop gain never
       crosses 0 dB. The unity-gain measure then finds nothing, the phase-margin
       measure is built on it, and signoff voids the run, which does not count as a
       catch.
     - serious
     - The ac bench reads the DC gain at 1 Hz, apart from the crossing. With no
       crossing the deck reports 0 kHz and a phase margin of -180 degrees, which
       fail their rows on a value. Measures that fail on a broken circuit go in the
       bench's may_fail list.
     - ``opamp:faults:mirror_short_gain``, plus a single run of that fault to check
       that extraction still produces a netlist after LVS has failed.
   * - 6
     - In a follower OUT also carries the gate capacitance on INN, so the rising
       edge misses its stretch row.
     - minor
     - Not mended. The slew bench's gain of -1, whose ideal feedback doesn't load
       OUT, holds it.
     - ``nakprim:stretch:slew_rise``, README, section Slew.
   * - 7
     - CI would not fit in its 60 minutes on two cores. Each ngspice run spends
       about 4 s loading the kit's models. Six decks at 63 points took 41
       core-minutes, and the three faults that re-run a row added 16, before DRC,
       LVS and extraction.
     - serious
     - All AC figures share one deck, leaving the specification with three benches.
       Every issue that adds to the flow times a whole CI run on two cores.
     - The 2-core CI wall time recorded in each closing note.
   * - 8
     - Magic's default GDS output writes every contact cut. A ring of 21 um measured
       31 KB and a MiM array of 8 by 8 units 422 KB, so the op-amp's GDS would be far
       over the 50 KB file limit.
     - serious
     - The review proposed ``gds contacts true``. A later trial showed that this option
       turns a whole contact area into a single via shape, which the DRC deck refuses
       (via3.1_b on a MiM contact, licon.1 on a ring), so we keep the default writer.
       Geometry that repeats is placed as instances, so each cell definition is
       written once, and a MiM top plate takes a strip of cuts along one edge.
     - ``make check`` fails when any built file is larger than 50 KB. The tcltest file
       ``tests/check.test`` passes a file of 50 KB and fails one a byte larger.
       ``nakprim:files:under_50kb`` stays open until every built file, the op-amp's
       GDS included, passes the check.
   * - 9
     - The first plan wanted both the fold-node pole and the zero of eq. 9 three times
       above the unity-gain frequency. A g_mc of 2.6 uS against 0.75 pF puts the zero
       at 550 kHz at most, so that rule cannot be met. In simulation C_N1, mostly the
       gate of M9, set the margin, at 48 degrees with 144 um2 of gate and 65 degrees
       with half of it.
     - minor
     - We drop the rule. The zero uses the source transconductance I/(kT/q)
       (*Gain and Bandwidth Enhancement in CMOS Low-Voltage Low-Power Operational
       Amplifiers*, section 4), and the sizing script bounds the gate area of M9
       against C_C.
     - The sizing report, section Op-amp at tt, 27 C, 0.9 V, with the poles and zeros
       beside the simulated phase margin of 87.5 degrees. M9 has 20 um2 of gate
       against a bound of 117 um2. The schematic's least margin is 69.9 degrees.
       Then ``opamp:spec:phase_margin``.
   * - 10
     - With 20 um2 devices, the input noise at 1 kHz, white and flicker together, was
       about 270 nV/rtHz at 27 C and 320 nV/rtHz at 85 C. The stretch row allows
       300 nV/rtHz.
     - minor
     - The fold sources and the mirror get long lower devices with a low g_m/I_D,
       which the offset fix of finding 4 needs as well. The second review moves the
       fold sources back toward weak inversion (see below).
     - ``opamp:spec:noise_1k``, by the ac bench's noise figure at all 63 points.

Second review
-------------

A second review of the plan (issue 6) raised further cases. This section holds each one
that has been studied, with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 6.1
     - At sf, -40 C and 0.81 V, a point the plan's node table leaves out, the PMOS
       bias diode MB2 sized like the planned fold sources (g_m/I_D near 10 V^-1) needs
       more V_SG than the supply leaves after MB1. VBP collapses and with it every
       PMOS current. VBPC is tight at the same point.
     - serious
     - The case holds, with a larger shortfall than it states (*PMOS bias headroom
       at sf, -40 C*). In that study's run the planned diode needs 0.834 V at
       100 nA and the branch carries 51.9 nA. A lower device of W/L 8 per 100 nA
       carries 99.4 nA and leaves MB1 0.159 V. The VBPC
       part was not simulated in that study. The rule went to the sizing work, and
       the op-amp's schematic now holds both bias nodes at that point.
     - The sizing report, section Headroom. At sf, -40 C, 0.81 V, VBP sits at
       0.158 V and VBPC at 0.091 V, and MB1 and MB3 hold. The bias diode and the
       fold sources run at W/L 8 per 100 nA. Then ``opamp:spec:offset_sigma`` and
       ``opamp:spec:noise_1k``.

Crossing runs
-------------

The crossing study (issue 13, *The crossing runs*) ran every block's shortest bench
at the crossings of process, passives, temperature and supply after extraction.
Before the mend was built, one reviewer who had no part in it got the
requirements and the plan of the mend and looked for a case that breaks it. The
reviewer ran a model of the schematic with junction areas and the first layout's
wiring, at the 103 points of the study, on a grid of 270 points, under 40
mismatch samples and in start-up transients. The rows below hold the crossing
misses and the reviewer's findings, with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 13.1
     - At ss with passives low, -40 C and 0.81 V the phase margin after extraction
       was 49.7 degrees, under the 50 degree row. The locked corners never ran slow
       transistors with low capacitance.
     - serious
     - The mend gives the cascodes 140 nA, shortens the cascodes and their bias,
       and speeds up the mirror (*The crossing runs*, section The mend). The
       corner is kept in CI.
     - ``opamp:spec:phase_margin`` at the ``ss_passive_low`` corner of
       ``signoff/opamp.toml``, and the crossing table.
   * - 13.2
     - The gain margin was 1.8 to 5.2 dB at every point, against a target of 10 dB.
       It is set by the ratio of the cascodes' source transconductance to the input
       pair's, about n with equal currents.
     - serious
     - The mend raises it to about 5 dB. Ten decibels needs three times the
       input pair's current in the cascodes, which the supply, noise and
       unity-gain rows leave no room for. Three attempts are recorded, and the
       target stays unmet.
     - The crossing table's ``gain_margin_db`` column.
   * - 13.3
     - The supply reached OUT because N1 sat 80 mV above MD, so M6 had half the
       voltage of M5 across it and twice its output conductance. PSRR was
       61.5 dB at fs, -40 C, 0.81 V after extraction.
     - minor
     - The mirror's lower devices became long and narrow at the same area, which
       puts MD level with N1 (*The crossing runs*, section PSRR).
     - ``opamp:spec:psrr`` at every point.
   * - 13.4
     - Review: with 500 nA in the output stage, the rising slew into 10 pF and the
       compensation capacitors fell under the 40 V/ms stretch row at 100 of 103
       points (34.6 V/ms at sf with passives high, -40 C, 0.81 V).
     - minor
     - The output stage takes 550 nA, 44 V/ms at tt by hand. The slew bench is the
       next issue's.
     - ``nakprim:stretch:slew_rise`` stays open until the slew bench runs.
   * - 13.5
     - Review: the DC gain at tt, 27 C, 0.9 V is under the sizing's 105 dB target.
     - minor
     - It was 104.8 dB before the mend and is 104.1 dB on the schematic after it.
       The 80 dB row holds with about 19 dB to spare.
     - The sizing report, section Op-amp at tt, 27 C, 0.9 V.
   * - 13.6
     - Review: under 40 mismatch samples the headroom margins of M6 at fs, -40 C,
       0.81 V and of M4's upper device at ss, 85 C, 0.81 V fall to 3.3 and 2.0 mV,
       about three sigma under their nominal 7 and 8 mV.
     - minor
     - The rule holds in every sample. Before the mend the nominal margins were 2
       and 4 mV, and the final design's least is 5 mV for M6. The mismatch runs
       were not repeated on the final design.
     - The sizing report, section Headroom, nominal only.
   * - 13.7
     - Review: under mismatch, 24 of 40 samples at tt, 27 C, 0.9 V had a CMRR under
       70 dB (18 of 40 before the mend). The row is judged without mismatch.
     - minor
     - The supply mend raised the nominal CMRR from 82 to 93 dB. Not run under
       mismatch on the final design.
     - The ac bench under mismatch, which the next issue's ``make mc`` runs.
   * - 13.8
     - CI on two cores at 13dc281 took 2814 s, over the budget of 45 minutes. The
       ``mirror_short_gain`` fault runs the ac bench at 72 points on signoff's own
       extraction of the faulted layout, and each run solves eight operating points
       whose plain Newton attempt always failed before gmin stepping.
     - minor
     - The ac bench sets ``noopiter``, which saves about a fifth of a single run
       measured alone and gives the same figures at all 72 points. Two later CI
       runs took 2643 and 2815 s, so the budget is still not held reliably.
     - The 2-core CI wall time recorded in each closing note.

   * - 14.1
     - The falling slew misses the 40 V/ms stretch row at 21 of the 72 points, least
       30.17 V/ms at tt_passive_high, 85 C, 0.9 V, and the rising slew at 2, least
       39.75 V/ms at sf, -40 C, 0.81 V.
     - minor
     - The falling edge is set by the pair's current into the compensation
       capacitors, which the gain of -1 cuts as the edge goes on, so it scales with
       the first stage's bandwidth. The hand form agrees within 0.2 % at tt. More
       tail current or less C_C would trade against the supply current and the phase
       margin, and neither was tried. Both rows stay open with their best figures.
     - ``nakprim:stretch:slew_rise`` and ``nakprim:stretch:slew_fall``, and the
       README, section Slew.
   * - 14.2
     - The slew transient on the extracted netlist took over ten minutes a run, at
       about 55 Newton iterations a time step.
     - minor
     - The slew bench sets a shunt of 1e18 ohm at every node, and a run takes about
       8 s. A run without it at tt, 27 C, 0.9 V took 59 minutes and gave slews
       0.06 % lower.
     - The slew bench at every point in CI.
   * - 14.3
     - The slew bench adds 72 transient runs to CI, which was already over its
       budget (row 13.8).
     - minor
     - The copy of the ``mirror_short_gain`` fault extracts capacitance alone, and an
       ac run of it takes 4 s against 65 s at tt, 85 C, 0.99 V. The short takes the
       loop gain to -89 dB either way, against -95 dB with the resistors. CI on two
       cores at c24b2fc took 1157 s, with the faults at 500 s against 2431 s before.
     - The 2-core CI wall time recorded in each closing note.
   * - 14.4
     - Under mismatch the CMRR falls far below its nominal figure. At tt, 27 C,
       0.9 V, 24 of 40 samples are under 70 dB, least 58.1 dB, and at
       ss_passive_low, -40 C, 0.81 V, 27 of 40, least 55.4 dB. PSRR, a stretch
       row, is under 70 dB in 5 and 18 samples.
     - serious
     - Mended at tt. The estimate 2 g_m r_T / (a_T e), read from each sample's own
       operating point, is within 4 dB of the simulated CMRR in the samples where
       e is over 3 %. A replica of the tail and the input pair now sets VBP, so
       the fold sources follow the tail's current, and the input pair's lower
       devices have nine times their area. The design row ``cmrr_mismatch`` holds
       all 40 samples at tt after extraction, least 70.92 dB and mean 82.68 dB
       (58.14 and 71.02 dB before). Rows 22.1 to 22.3 give what the mend leaves.
     - ``signoff run signoff/opamp.toml`` (row ``cmrr_mismatch``),
       ``tclsh doc/studies/cmrr_mc.tcl -samples 40``, and *The op-amp under
       mismatch*, section Common-mode and supply rejection. This answers row 13.7.
   * - 14.5
     - Under mismatch at the least-margin point the phase margin's spread leans
       towards low values (skewness -1.03), with a least of 63.45 degrees.
     - minor
     - No sample of 40 falls under 50 degrees. The same sample has the greatest
       UGBW, so it loses margin by crossing higher.
     - ``make mc BENCH=ac N=40 CORNER=ss_passive_low TEMP=-40 VDD=0.81``, and
       *The op-amp under mismatch*, section Loop under mismatch.
   * - 15.1
     - The extracted op-amp was one flat netlist of about 200 KB, over the
       specification's 50 KB a file, and ``make check`` did not look at
       ``build/pex``.
     - serious
     - ``make pex`` splits the netlist into a part for the devices and a part for
       each net's wiring, with a top file that includes them. The largest file is
       37 KB. ``make check`` covers ``build/pex`` and fails on a missing part.
     - ``make check`` in CI, and *The split extracted view against the flat one*,
       where every row agrees within 3e-6 at tt and ss_passive_low at nine points
       each.
   * - 15.2
     - The mismatch draws follow the order in which a flattened deck meets the
       devices. With the devices of the flat netlist reversed, sample 1 of the
       offset bench went from -0.097 to 0.957 mV, so a split that grouped the
       devices by cell would have changed the offset row's samples.
     - minor
     - The device parts keep the flat order and are instanced before the wiring.
       The offset sigma over CI's 40 samples is 1.77472 mV on both views.
     - ``tests/split_netlist.test`` and the study above.
   * - 15.3
     - The range bench first swept its DC points. With signoff's ngspice settings,
       which select the compatibility mode hsa, every DC point of the op-amp needs
       gmin stepping, also inside a sweep, at about 0.45 s a point, so a run took
       144 s at tt and 3.6 minutes at sf, 27 C, 0.99 V. Without that mode the same
       deck took 3 to 5 s, which first hid the cost.
     - minor
     - The bench finds each edge by six steps of regula falsi on the gain at 1 mHz,
       and a run on the extracted netlist takes about 8 s. The edges agree with
       the sweep's within 0.3 mV at sf, 27 C, 0.99 V.
     - The range bench's runs in ``make datasheet``, and its test on behavioural
       op-amps.
   * - 15.4
     - The loop of the extracted op-amp can't be fitted by a real second pole and a
       left-half-plane zero. Near the crossing its gain stands above the one-pole
       line while its phase lags, and fits that held the crossing and the phase
       margin pushed the zero to infinity.
     - minor
     - The macromodel's non-dominant part is 1 + s/w2 + s^2/(w2 wz), with w2 the
       pole at OUT and wz the frequency of eq. 9, as the hand figure of the phase
       margin forms them. It has no numerator zero. Its gain margin is 4.50 dB
       against the extracted 6.32 dB at tt.
     - ``tests/macromodel.test``, which holds the DC gain, UGBW, phase margin,
       supply current and both slews at tt, and each parameter against a hand
       figure.
   * - 15.5
     - The first range bench read the gain from the difference of two DC sweeps,
       which must resolve 1 uV of input error, ngspice's node tolerance. At ff,
       85 C, 0.9 V one sweep point gave 69.8 dB between points of 107.9 and
       107.5 dB and ended the common-mode range at 0.814 V.
     - minor
     - The bench reads the gain from an ac analysis at 1 mHz at each point, which
       needs no difference. The common-mode range holds up to the supply at all
       72 points.
     - The range bench's runs in ``make datasheet``.
   * - 22.1
     - At sf, -40 C, 0.81 V, VBP sits at 0.155 V, under the tail node at 0.18 V.
       The replica halves then have 7 mV across them, R is held under VBP and no
       longer follows the common mode, and the tracking is lost. On the schematic
       the least CMRR over 40 samples there is 63.35 dB, with 11 samples under
       70 dB (61.6 dB least before the mend).
     - serious
     - Not mended. The design row judges tt, where the mend holds. A tail
       regulated by its replica held sf, -40 C, 0.81 V (75.40 dB least) but fell to
       65.16 dB least at sf, 85 C, 0.81 V on the schematic (*CMRR attempts*). A
       level shift between the replica's drain and the tail's gate would answer
       both, and has not been built.
     - ``tclsh doc/studies/cmrr_mc.tcl -samples 40 -corner sf -temp -40 -vdd 0.81``
       on the extracted op-amp (61.42 dB least, 17 of 40 under 70 dB),
       ``tclsh doc/studies/cmrr_attempts.tcl`` on the schematic, and the review's
       own decks, which are not kept in the project.
   * - 22.2
     - The replica halves MR1 and MR2 keep less than V_X + 4 kT/q across them at
       sf, 85 C (0.107 V against 0.167 V), ss, -40 C (0.076 V against 0.101 V)
       and sf, -40 C, all at 0.81 V.
     - serious
     - Not mended. The common-mode window at 0.81 V leaves them out of its rule,
       since the op-amp keeps its gain when they lose their headroom. The CMRR
       holds 70 dB over 40 samples at the first two points on the schematic, and
       row 22.1 gives the third.
     - ``make sizing``, the headroom table of the sizing report.
   * - 22.3
     - Below the common-mode window the replica cuts VBP. With the input at 0 V
       the fold sources and the output load are off. An input that steps to
       0.30 V after the supply was still about 290 mV low 200 us later at every
       process at -40 C and 0.81 V, where the op-amp before the mend settled
       within 1.6 mV at tt, ff and sf. A step to 0.55 V settled in 62.5 us
       against 20.5 us.
     - serious
     - Not mended. Nothing stays stuck, and the membrane of the neuron swings
       from 0.48 to 0.63 V, inside the window. The neuron's start-up must be run
       with this op-amp.
     - The review's own start-up decks, which are not kept in the project.
   * - 22.4
     - PSRR, a stretch row, falls to 70.78 dB at fs, -40 C, 0.81 V on the
       schematic with the replica (72.12 dB before).
     - minor
     - It holds after extraction with 71.39 dB.
     - ``signoff run signoff/opamp.toml``, stretch row ``psrr``.
   * - 22.5
     - After the mend the least phase margin of the crossings is 64.66 degrees at
       sf_passive_low, -40 C, 0.81 V, 2.5 degrees under that of ss_passive_low,
       the crossing that CI keeps.
     - minor
     - Not mended. Both hold the 55 degree target. Adding sf_passive_low to the
       corners of ``signoff/opamp.toml`` is left to the next issue that changes
       the layout.
     - ``make crossings``, *Crossing runs after extraction*.

The reviewer found no second stable state, no start-up failure at any corner,
temperature or supply with the supply ramped over 1 us to 1 ms, and a common-mode
window at 0.81 V no narrower than before (30 mV at fs, -40 C). With 120 fF added
at N1 the model kept 55.0 degrees of phase margin, where the first design fell to
32 degrees.

The review of the CMRR mend, which gave rows 22.1 to 22.4, also found the
common-mode window at 0.81 V held with 50 mV at fs, -40 C (30 mV before), the follower within 2 mV of its input from
0.30 V up at 0.81 V at every process and temperature, no extra loop through the
replica, and VBP held within 90 mV on a follower step from 0.35 to 0.75 V.
