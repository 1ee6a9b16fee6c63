# The op-amp under mismatch

This study runs the offset bench and the ac bench on the extracted op-amp with the kit's mismatch models on. Sample K runs with seed K, so the offset's samples 1 to 40 are those of the specification's `offset_sigma` row in CI. `make mc` runs the samples through `signoff sim` and writes a report, a CSV of every sample and a histogram under `build/mc`. None of these are committed. The figures below come from three runs at a1dc983, on six cores:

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
| mean | -0.074 mV |
| sigma | 1.550 mV |
| 3-sigma | 4.651 mV |
| least | -4.554 mV, sample 68 |
| greatest | 4.459 mV, sample 30 |
| sigma of samples 1 to 40 | 1.775 mV |
| signoff's `offset_sigma` in CI at c24b2fc | 1.775 mV |

The sigma of the first 40 samples equals CI's figure to within a part in a million, and signoff's own sigma of the 500 samples in the same run equals the study's. The specification allows 3 mV of sigma, so the offset holds it with 1.45 mV to spare.

The 40-sample figure is 14 % above the 500-sample one. That is within the sampling spread of a sigma from 40 values, whose 95 % interval runs from 0.82 to 1.28 times the true sigma. The sizing report's budget of the parts under mismatch gave 1.66 mV on the schematic.

The offset is close to normal. Its skewness is -0.146 against a standard error of 0.110 and its excess kurtosis -0.124 against 0.219. The Jarque-Bera statistic is 2.10, under 5.99, the 5 % point of chi-square with two degrees of freedom, so normality is not rejected. 67.0, 95.8 and 100.0 % of the samples lie within 1, 2 and 3 sigma of the mean, against 68.3, 95.4 and 99.7 % for a normal spread. The histogram in `build/mc/offset_histogram.svg` shows one peak at the mean with no outlying samples.

## Loop under mismatch

Mismatch moves the operating point of N1 and the currents that set the poles, so the ac bench ran 40 samples at two points. The first is ss_passive_low, -40 C, 0.81 V, where the crossing runs found the least phase margin. The second is tt, 27 C, 0.9 V. The nominal column is signoff's figure without mismatch in the CI run at c24b2fc.

| figure | point | nominal | mean | sigma | least (sample) | greatest (sample) |
|---|---|---|---|---|---|---|
| phase margin (deg) | ss_passive_low, -40 C, 0.81 V | 71.34 | 71.22 | 2.556 | 63.45 (16) | 75.20 (12) |
| phase margin (deg) | tt, 27 C, 0.9 V | 83.85 | 83.82 | 0.575 | 82.18 (16) | 84.87 (12) |
| UGBW (kHz) | ss_passive_low, -40 C, 0.81 V | 353.2 | 355.1 | 24.01 | 315.7 (6) | 419.5 (16) |
| UGBW (kHz) | tt, 27 C, 0.9 V | 228.2 | 229.1 | 11.14 | 210.5 (6) | 256.1 (16) |
| DC gain (dB) | ss_passive_low, -40 C, 0.81 V | 101.12 | 101.08 | 0.537 | 100.16 (10) | 102.26 (16) |
| DC gain (dB) | tt, 27 C, 0.9 V | 103.87 | 103.88 | 0.311 | 103.28 (10) | 104.60 (16) |
| supply current (uA) | ss_passive_low, -40 C, 0.81 V | 1.242 | 1.255 | 0.0396 | 1.195 (31) | 1.332 (36) |
| supply current (uA) | tt, 27 C, 0.9 V | 1.310 | 1.320 | 0.0364 | 1.263 (31) | 1.398 (36) |
| CMRR (dB) | ss_passive_low, -40 C, 0.81 V | 96.8 | 68.0 | 8.63 | 55.4 (21) | 93.1 (4) |
| CMRR (dB) | tt, 27 C, 0.9 V | 102.9 | 71.0 | 8.26 | 58.1 (21) | 90.6 (18) |
| PSRR (dB) | ss_passive_low, -40 C, 0.81 V | 76.3 | 74.6 | 10.66 | 59.9 (21) | 104.7 (17) |
| PSRR (dB) | tt, 27 C, 0.9 V | 100.6 | 80.9 | 9.69 | 65.9 (21) | 99.6 (8) |

No sample misses the phase margin, UGBW, DC gain or supply current rows at either point. The least phase margin is 63.45 degrees, 13.5 degrees above the row, in sample 16. That sample also has the greatest UGBW at both points, so it loses margin by crossing higher. At the least-margin point the margin's spread leans towards low values, with a skewness of -1.03 and a Jarque-Bera statistic of 9.1, so normality is rejected there and a 3-sigma figure taken from the sigma would understate the low tail. At tt it is not rejected. The greatest supply current is 1.398 uA, under the 1.5 uA row.

## Common-mode and supply rejection

Mismatch takes the CMRR far below its nominal figure. At tt, 24 of 40 samples are under the 70 dB of the specification's row, and 27 of 40 at the least-margin point, where the least is 55.4 dB. The row is judged without mismatch, as the specification writes it, and it holds there at every point with 94.1 dB at least. PSRR, a stretch row, is under 70 dB in 5 samples at tt and in 18 at the least-margin point.

A common-mode step changes the tail current through the tail's output resistance. With the pair and its loads matched, the change splits equally and cancels at N1. Under mismatch the pair runs unequal currents, so the split no longer cancels, and the rejection falls to about 2 g_m r_T / e, where e is the pair's relative current mismatch. In the follower the pair's currents are set by the fold sources and the mirror, whose mismatch the sizing report refers to the input as 1.04 and 0.82 mV. Together that is 1.32 mV over n kT/q, or e = 3.8 %. With g_m = I_T/(2 n kT/q) and r_T = V_A/I_T, where the tail MT has V_A = 4.47 V, the estimate is 70.6 dB, close to the mean of 71.0 dB at tt. It has not been checked sample by sample. Note that sample K of the offset bench and sample K of the ac bench do not carry the same mismatch, although both run seed K on the same netlist: the follower's offset of the ac bench's sample 2, read from its own operating point, is 1.755 mV against 0.310 mV in the offset bench's sample 2. A composite tail or a longer one would raise V_A, but the tail sets the lower end of the input common-mode window at 0.81 V, so this has not been done here. The finding is row 14.4 of the design review.
