# The op-amp under mismatch

This study runs the offset bench and the ac bench on the extracted op-amp with the kit's mismatch models on. Sample K runs with seed K, so the offset's samples 1 to 40 are those of the specification's `offset_sigma` row in CI, and the ac bench's samples 1 to 40 at tt, 27 C and 0.9 V are those of our design row `cmrr_mismatch`. `make mc` runs the samples through `signoff sim` and writes a report, a CSV of every sample and a histogram under `build/mc`. None of these are committed. The figures below are those of the op-amp after the CMRR mend (section The mend), from these runs on six cores. The offset run was made at 2fd7ed9 with changes to the sizing script and documents only, and the ac runs at c3aed0b, on the same netlist and layout.

| run | command |
|---|---|
| offset, tt | `make mc N=500 WORKERS=6` |
| ac, least phase margin | `make mc BENCH=ac N=40 CORNER=ss_passive_low TEMP=-40 VDD=0.81 WORKERS=6` |
| ac, typical | `make mc BENCH=ac N=40 CORNER=tt WORKERS=6` |

## Input offset

The offset bench holds the op-amp in a follower at 0.55 V and reads V(OUT) - V(INP) at tt, 27 C and 0.9 V.

| figure | value |
|---|---|
| samples | 500 |
| mean | -0.001 mV |
| sigma | 1.415 mV |
| 3-sigma | 4.246 mV |
| least | -4.878 mV, sample 490 |
| greatest | 3.481 mV, sample 31 |
| sigma of samples 1 to 40 | 1.450 mV |
| signoff's `offset_sigma` in `signoff run signoff/opamp.toml --only spec` at 2fd7ed9 | 1.450 mV |

The sigma of the first 40 samples equals signoff's figure to within a part in a million, and signoff's own sigma of the 500 samples in the same run equals the study's. The specification allows 3 mV of sigma, so the offset holds it with 1.55 mV to spare. Before the mend the 500 samples gave 1.550 mV and the first 40 gave 1.775 mV. The input pair's lower devices now have nine times their area, and the sizing report's budget of the parts under mismatch gives 1.59 mV on the schematic.

The offset is close to normal. Its skewness is 0.003 against a standard error of 0.110 and its excess kurtosis -0.030 against 0.219. The Jarque-Bera statistic is 0.020, under 5.99, the 5 % point of chi-square with two degrees of freedom, so normality is not rejected. 67.6, 95.4 and 99.8 % of the samples lie within 1, 2 and 3 sigma of the mean, against 68.3, 95.4 and 99.7 % for a normal spread.

## Loop under mismatch

Mismatch moves the operating point of N1 and the currents that set the poles, so the ac bench ran 40 samples at two points. The first is ss_passive_low, -40 C, 0.81 V, where the crossing runs found the least phase margin. The second is tt, 27 C, 0.9 V. The nominal column is signoff's figure without mismatch in `signoff run signoff/opamp.toml --only spec` at 2fd7ed9.

| figure | point | nominal | mean | sigma | least (sample) | greatest (sample) |
|---|---|---|---|---|---|---|
| phase margin (deg) | ss_passive_low, -40 C, 0.81 V | 67.21 | 66.89 | 1.419 | 63.98 (24) | 69.33 (33) |
| phase margin (deg) | tt, 27 C, 0.9 V | 75.82 | 75.69 | 0.673 | 74.07 (24) | 76.83 (33) |
| UGBW (kHz) | ss_passive_low, -40 C, 0.81 V | 333.3 | 331.9 | 11.52 | 311.0 (13) | 354.5 (35) |
| UGBW (kHz) | tt, 27 C, 0.9 V | 230.2 | 229.2 | 6.86 | 217.6 (1) | 242.6 (17) |
| DC gain (dB) | ss_passive_low, -40 C, 0.81 V | 98.67 | 98.85 | 0.441 | 98.04 (12) | 99.68 (35) |
| DC gain (dB) | tt, 27 C, 0.9 V | 103.47 | 103.50 | 0.192 | 103.16 (12) | 103.96 (17) |
| supply current (uA) | ss_passive_low, -40 C, 0.81 V | 1.339 | 1.322 | 0.0450 | 1.242 (40) | 1.437 (33) |
| supply current (uA) | tt, 27 C, 0.9 V | 1.320 | 1.305 | 0.0396 | 1.232 (26) | 1.404 (33) |
| CMRR (dB) | ss_passive_low, -40 C, 0.81 V | 110.0 | 81.6 | 6.50 | 70.7 (31) | 99.2 (1) |
| CMRR (dB) | tt, 27 C, 0.9 V | 117.4 | 82.7 | 7.98 | 70.9 (31) | 105.7 (3) |
| PSRR (dB) | ss_passive_low, -40 C, 0.81 V | 75.8 | 76.6 | 8.02 | 67.8 (19) | 103.9 (10) |
| PSRR (dB) | tt, 27 C, 0.9 V | 98.9 | 84.9 | 7.73 | 71.6 (24) | 100.6 (16) |

No sample misses the phase margin, UGBW, DC gain, supply current or CMRR rows at either point. The least phase margin is 63.98 degrees, 14 degrees above the row, in sample 24. Its spread at the least-margin point no longer leans far towards low values (skewness -0.50, Jarque-Bera 2.33, so normality is not rejected at either point). The greatest supply current is 1.437 uA, under the 1.5 uA row. PSRR, a stretch row, is under 70 dB in 5 samples at the least-margin point (18 before the mend) and in none at tt (5 before).

## Common-mode and supply rejection

Before the mend, mismatch took the CMRR far below its nominal figure. At tt, 24 of 40 samples were under 70 dB, least 58.1 dB and mean 71.0 dB, and at the least-margin point 27 of 40, least 55.4 dB. The specification's row is judged without mismatch and held at every point. A die has mismatch, so we hold every one of the 40 samples at tt to 70 dB in a design row of our own, `cmrr_mismatch` in `signoff/opamp.toml`.

A common-mode step v moves the tail node by a_T v, and the tail current by g_T a_T v through the tail's output conductance. The step splits as the pair's currents I1 and I2. The mirror of gain M returns the first side, so N1 takes g_T a_T v (M I1 - I2)/I_T, which cancels only when the fold sources and the mirror leave M I1 = I2. With e = 2 |M I1 - I2| / I_T and g_m the composite pair's transconductance, the rejection is 2 g_m r_T / (a_T e).

`tclsh doc/studies/cmrr_mc.tcl -samples 40` checks this sample by sample. It runs the ac bench at tt through `signoff sim`, then runs a copy of each sample's own deck with every finger's figures printed after its first op and the tail node's share a_T printed beside the CMRR. The copy's CMRR must equal signoff's. It writes *Common-mode rejection under mismatch, sample by sample* (`doc/studies/cmrr_samples_before.md`, run with this script in a clone of ca39a4e, and `doc/studies/cmrr_samples.md` after the mend).

| figure | before the mend | after the mend |
|---|---|---|
| least CMRR at tt, 27 C, 0.9 V | 58.14 dB, sample 21 | 70.92 dB, sample 31 |
| mean CMRR | 71.02 dB | 82.68 dB |
| samples under 70 dB | 24 of 40 | 0 of 40 |
| r_T of the tail in sample 12 | 19.8 MOhm at 196.5 nA, a V_A of 3.9 V at a V_DS of about 0.2 V | |
| e over the 40 samples | 0.05 to 10.7 % | 0.001 to 11.3 % |
| estimate - CMRR | -11.6 to +22.6 dB, within 4 dB where e is over 3 % | +28 to +88 dB |

Before the mend the estimate follows the simulated CMRR where the imbalance is large. Where e is small another term, of either sign, sets the figure, and the estimate stands far above or below it. `tests/cmrr_mc.test` holds the estimate of sample 12 (e = 10.4 %) against its simulated 62.39 dB within 3 dB, and shows that half the tail's resistance or twice the imbalance moves it by 6 dB.

## The mend

Three ways to raise the rejection were tried on the schematic first, each over the same 40 samples, and *CMRR attempts* (`doc/studies/cmrr_attempts.md`, written by `tclsh doc/studies/cmrr_attempts.tcl`) gives each one's CMRR, offset, every ac row at the 72 points, the common-mode window at 0.81 V and the follower's range. On the schematic the netlist before the mend gave a least CMRR of 58.98 dB with 20 of 40 samples under 70 dB. A tail of 4 fingers of 14/16 um gave 63.15 dB with 8 under, and fold sources and a mirror of four and nearly two times the area gave 63.26 dB with 10 under, at 3,020 um2 more gate. The tail's V_A grows little beyond 4 um, and the fold sources' and mirror's imbalance is not the only term. The longer tail also took the common-mode window at fs, -40 C, 0.81 V to 10 mV and the loop into instability at fs, 27 C, 0.99 V on the schematic, which was not looked into further.

The kept mend removes the tail's term instead. VBP, which sets the fold sources and the output load, was made by an NMOS copy of IBIAS into a PMOS composite diode. A replica of the tail and the input pair now feeds that diode. The replica tail MR (two fingers of the tail's device) sits under two composite halves MR1 and MR2, with their gates at INN and INP and their drains at VBP. A common-mode step moves the replica's source R as it moves TAIL, so the replica's current, and with it the fold sources' and the output load's, changes by the same share as the tail's, and the step no longer reaches N1 through the imbalance. The halves run at half the input pair's current density, which keeps R within a few millivolts of TAIL (0.9 mV at tt on the schematic), so that MR leaves saturation no earlier than MT. With the replica alone the least CMRR was 61.89 dB with 3 samples under 70 dB and a mean of 79.86 dB, the rest set mainly by the pair's own output conductance under mismatch, so the input pair's lower devices went from 8 fingers of 5/1 um to 12 of 10/3 um a side, nine times their area at the same W/L. The kept design gave 70.26 dB least and 83.51 dB mean on the schematic. Their upper devices keep their size, since four times their drain width at XA and XB cost 15 degrees of phase margin.

After the mend the tail's term in the estimate is 28 to 88 dB under the simulated figure, so it no longer matters, and what remains is still larger in the samples of large e. The design row holds all 40 samples after extraction. Every binding row holds at the 72 points after extraction, with the least phase margin 67.2 degrees at ss_passive_low, -40 C, 0.81 V (71.3 before), and the common-mode window at 0.81 V keeps 50 mV at its narrowest (30 mV before). The sizing report gives the window and the headroom.

The mend does not hold at sf, -40 C, 0.81 V. There VBP sits at 0.155 V, under the tail node at 0.18 V, so the replica halves have 7 mV across them, R is held under VBP and no longer follows the common mode. `tclsh doc/studies/cmrr_mc.tcl -samples 40 -corner sf -temp -40 -vdd 0.81` gave a least of 61.42 dB and a mean of 72.53 dB after the mend, with 17 of 40 samples under 70 dB, against 57.95 dB, 70.70 dB and 25 samples before it. The estimate is within -1.4 to +5.2 dB of the simulated figure there, which shows that the tail's term is back. The design row judges tt alone, so this is no row's failure, and it is row 22.1 of the design review. *CMRR attempts* gives the same on the schematic, 60.97 dB least with 17 samples under 70 dB. A tail regulated by its own replica, whose gate is set so that the replica tail carries a fixed 50 nA from a PMOS source, held that point with 75.40 dB least but lost the rejection at sf, 85 C, 0.81 V, 65.16 dB least with 6 samples under, where an operating-point run that is not kept in the project put the replica tail's gate only 22 mV above R. It also drew 1.442 uA at fs, 85 C, 0.99 V. A level shift between the replica's drain and the tail's gate would answer both points, and has not been built.

## A correction

An earlier version of this study said that sample K of the offset bench and sample K of the ac bench carry different mismatch, with follower offsets of 1.755 and 0.310 mV in sample 2. That was wrong. A copy of the ac bench's deck for samples 1 to 3 at ca39a4e, written by `tclsh doc/studies/cmrr_mc.tcl -samples 40` with one print of V(OUT) - V(INP) added after its first op, gave -0.0969, 0.3103 and -0.3369 mV, equal to `signoff sim signoff/opamp.toml offset --samples 3` at the same commit, and the same CMRR as the table before the mend (86.91, 64.99 and 68.86 dB). Both benches run seed K on the same netlist and draw the same mismatch.
