The crossing runs
=================

The locked corners run the MiM and resistor corners only with typical
transistors. This study runs each block's shortest bench once at every
crossing that the specification's ranges allow, on the extracted netlists,
and records what the crossings changed in the op-amp. The tables are
*Crossing runs after extraction*, written by ``make crossings`` with the run
that made them on their first line.

The runs
--------

``make crossings WORKERS=N`` runs ``doc/studies/crossings.tcl``, which calls
``signoff sim`` with two configurations of its own. They include the
sign-off configurations and add the crossing corners, so that models, corners
and netlists are those of sign-off.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - bench
     - points
     - samples
   * - op-amp ``ac``
     - tt, ss, ff, sf, fs, each with passives low and high, at -40 and 85 C and at 0.81 and 0.99 V (40 points)
     - 1
   * - ``composite``
     - tt, ss, ff, sf, fs at -40 and 85 C and at 0.81 and 0.99 V (20 points)
     - 1
   * - ``mirror``
     - the same 20 points
     - 1
   * - ``pair_mc``
     - the same 20 points
     - 40

The primitive samples hold no resistor or capacitor, so they cross the
processes alone. The run before the mend was made at commit cb4020e with
``WORKERS=4``, and its table was committed as e578696. The table in the tree
was made at 0da59a7 with ``WORKERS=6``. The ac bench was also run at the
locked points of both designs with ``signoff sim signoff/opamp.toml ac``.

The ac bench now prints ``gain_margin_db``, the loop gain's distance below
0 dB where its phase first reaches -180 degrees, found again on a fine sweep.
A loop whose phase stays above -180 degrees up to 100 MHz prints that in
words and no figure. The gain margin is a figure of the table, not a row of
the specification.

Before the mend
---------------

Every binding row held at every crossing but one. At ss with passives low,
-40 C and 0.81 V the phase margin was 49.7 degrees, under the 50 degree row.
On the schematic's operating point at that point, the fold sources carry 6 %
less current than at tt, 27 C, so the cascodes, which carry the fold current
less the input pair's, lose 15 %, and with it the source transconductance that
relays the compensation current to N1. Low capacitance raises the crossing by
about 13 %. The phase margin also fell under the 55 degree target at three more
crossings, all with passives low at -40 C and 0.81 V.

The gain margin was 1.8 to 5.2 dB at every crossing and every locked point. The
loop has a lightly damped pair of poles at 500 to 750 kHz, and its phase falls
through -180 degrees there within an octave.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - figure
     - 63 locked points
     - 40 crossings
   * - phase margin
     - 54.5 deg, tt_passive_low, -40 C, 0.81 V
     - 49.7 deg, ss_passive_low, -40 C, 0.81 V
   * - gain margin
     - 1.9 dB, ss, -40 C, 0.9 V
     - 1.8 dB, ss_passive_low, -40 C, 0.99 V
   * - unity-gain frequency
     - 175.8 kHz, tt_passive_high, 85 C, 0.99 V
     - 173.5 kHz, fs_passive_high, 85 C, 0.99 V
   * - DC gain
     - 101.3 dB, fs, 85 C, 0.81 V
     - 100.7 dB, fs_passive_high, 85 C, 0.81 V
   * - supply current
     - 1.323 uA, fs, 85 C, 0.99 V
     - 1.323 uA, fs_passive_low, 85 C, 0.99 V
   * - PSRR (stretch)
     - 64.5 dB, fs, -40 C, 0.81 V
     - 64.5 dB, fs_passive_high, -40 C, 0.81 V

The primitive samples held every row at every crossing, before and after the
mend, which left them unchanged. The least figures are 56.9 dB of NMOS
composite gain (fs, -40 C, 0.81 V), 51.8 dB of PMOS composite gain (fs, 85 C,
0.81 V), 0.67 % of mirror error (fs, -40 C, 0.81 V) and 1.11 mV of pair
offset sigma (fs, 85 C, 0.81 V), against 50 dB, 50 dB, 2 % and 2 mV. The PMOS
composite keeps the thinnest margin.

What sets the gain margin
-------------------------

The input pair's current enters the fold node XB, and through the mirror the
node XM, which are also the nodes where CC1 and CC2 return the output. Each
node is held by the source of a cascode, M6 or M8U, whose source
transconductance g_mc relays both currents to N1. With the compensation on
one such node, a node analysis with C_N1 at N1 and C_L at OUT gives, above
the dominant pole,

  T(s) = (g_m1 / s C_C) / (1 + s C_N1 C_L / g_m9 C_C + s^2 C_N1 C_L (C_C + C_x) / g_m9 g_mc C_C)

The pair of poles sits where the phase crosses -180 degrees, and there the
loop gain is g_m1 (C_C + C_x) / g_mc C_C, whatever C_N1 and g_m9 are. In
sub-threshold g_m1 = I_1 / n U_T and g_mc is near I_c / U_T, so with equal
currents in the pair and the cascodes the gain margin is near 20 log n,
about 2.5 dB, which is what the runs show. A gain margin of 10 dB needs g_mc
about three times g_m1, that is I_c / I_1 near 2.5 to 3 at the cold, low
capacitance corners. The frequency of eq. 9 of *Gain and Bandwidth
Enhancement in CMOS Low-Voltage Low-Power Operational Amplifiers*, section 4,
g_mc / (C_C + C_vx), appears here as the second pole of the pair, because the
signal enters at the same node as the compensation current.

The mend
--------

The fold sources carry 240 nA instead of 200 nA, and the tail stays at
200 nA, so the cascodes and the mirror carry 140 nA instead of 100 nA. The
output stage gives up 50 nA, and the worst supply current rises from 1.32 to
1.38 uA. The cascodes keep their current density at half their length, 12 fingers of
12/0.5 um, which leaves three quarters of their drain width at N1. The cascode
bias MB4 is shortened to 2 fingers of 10.5/10 um with an upper device of
10.5/1 um, which lifts VBPC and balances the headroom of M6 at fs, -40 C,
0.81 V against that of the fold sources at sf, 85 C, 0.81 V and of MB3 at sf,
-40 C, 0.81 V. The mirror's upper devices become 8 fingers of 7.5/1.5 um,
about half their gate area, and its lower devices 2 fingers of 3/15 um at the
same area (see PSRR below). The compensation takes 2 units for CC1 and 9 for
CC2, of 10.2 x 10.2 um.

The fold sources' lower devices are 8 fingers of 12/5 um. Fingers wider than
12 um take another contact column, and the cell's layout then passed 50 KB,
so the area rule of the fold sources went from 576 to 480 um2. The sizing
report gives an offset sigma of 1.66 mV by hand and 1.52 mV over 40 samples on
the schematic, under the 2 mV target.

Every change goes through ``blocks/opamp/sizing.tcl``, the hand-written
netlist and the cell dicts, and ``make sizing`` was run again. Its report holds
every device at the three extreme points, the least headroom being 5 mV for
M6 at fs, -40 C, 0.81 V (2 mV before), and the common-mode window at 0.81 V
keeps 30 mV at fs, -40 C. The hand unity-gain target of the sizing went from
250 to 210 kHz, since the crossing at the cold, low capacitance corners sets
the phase margin.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - figure
     - 72 locked points
     - 40 crossings
   * - phase margin
     - 71.3 deg, ss_passive_low, -40 C, 0.81 V
     - 71.3 deg, ss_passive_low, -40 C, 0.81 V
   * - gain margin
     - 5.0 dB, ss_passive_low, -40 C, 0.99 V
     - 5.0 dB, ss_passive_low, -40 C, 0.99 V
   * - unity-gain frequency
     - 163.3 kHz, tt_passive_high, 85 C, 0.99 V
     - 160.7 kHz, fs_passive_high, 85 C, 0.99 V
   * - DC gain
     - 99.4 dB, ss, 85 C, 0.81 V
     - 99.0 dB, ss_passive_high, 85 C, 0.81 V
   * - supply current
     - 1.380 uA, fs, 85 C, 0.99 V
     - 1.380 uA, fs_passive_low, 85 C, 0.99 V
   * - CMRR
     - 94.1 dB, fs, -40 C, 0.81 V
     - 94.1 dB, fs_passive_low, -40 C, 0.81 V
   * - PSRR (stretch)
     - 72.7 dB, fs, -40 C, 0.81 V
     - 72.7 dB, fs_passive_high, -40 C, 0.81 V
   * - noise at 1 kHz (stretch)
     - 256 nV/rtHz, fs, 85 C, 0.99 V
     - 256 nV/rtHz, fs_passive_low, 85 C, 0.99 V

The locked points now include the nine of ``ss_passive_low`` (see below).
Over the 63 of the specification the least phase margin is 73.3 degrees
(tt_passive_low, -40 C, 0.81 V). The phase margin target of 55 degrees holds
at every point with 16 degrees to spare. The gain margin target of 10 dB does
not, and the best figure is 5.0 dB. The rising slew of the output stage into
the load and the compensation is 550 nA / 12.35 pF, 44.5 V/ms at tt by hand.

Attempts at the gain margin
---------------------------

Three attempts were recorded, each on a model of the schematic with junction
areas on every finger and the first layout's wiring as capacitors, which gave
the phase margin 4.5 degrees and the gain margin 0.4 dB above the extracted
netlist. The runs were made with scratch scripts that are not part of the
project, at the eight points that limit the rows and then at all 103.

1. The split of the eleven units alone, 4/7, 5/6 and 6/5 instead of 3/8, on
   the extracted netlist. The gain margin at ss with passives low, -40 C,
   0.81 V rose from 2.1 to 4.4 dB at most, while the least unity-gain
   frequency fell to 153 kHz.
2. A sweep of 144 designs over the tail (150 and 200 nA), the fold sources
   (200, 225 and 250 nA), the output stage (500 and 600 nA), six splits and
   two cascode sizes. With the unity-gain frequency held over 150 kHz the best
   least gain margin was 6.8 dB, at 1.44 uA of supply current. With the supply
   current held near 1.33 uA it was 6.5 dB, with 56 degrees of phase margin.
3. A tail of 100 nA, so that the cascodes carry three times the pair's
   current. The gain margin reached 10.2 dB only with a least unity-gain
   frequency of 120 kHz. With 144 kHz it was 8.2 dB, and the noise was 430 to
   460 nV/rtHz in every such design.

A Miller capacitor from OUT to N1 in place of one CC2 unit cut the phase
margin by 16 degrees, and a faster mirror alone raised the crossing and
lowered the margin. The reason is the one above. The gain margin needs
g_mc / g_m1 near 3, the supply row caps the fold current near 250 nA, and the
noise and unity-gain rows need the pair's current near 100 nA.

Hand figure at the least-margin point
-------------------------------------

``doc/studies/phase_margin_hand.tcl`` reads the extracted netlist, finds the
fingers of each part by their nets, runs the operating point of the ac bench
at the point, and works out the phase margin at the simulated crossing. The
dominant pole at N1 takes 90 degrees. The pole at OUT, split by the
compensation to g_m9 C_C / C_N1 C_L, and the frequency of eq. 9,
g_mc / (C_C2 + C_XM), form the non-dominant pair, and half the signal passes
the mirror, whose pole g_m7 / C_MD and zero at twice it make a doublet. The
capacitances at N1, MD and XM are the extracted wiring with the gates and
junctions of the operating point.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - point
     - pole at OUT (kHz)
     - eq. 9 (kHz)
     - mirror pole (kHz)
     - hand (deg)
     - simulated (deg)
   * - before the mend, ss_passive_low, -40 C, 0.81 V
     - 2093
     - 388
     - 194
     - 58.5
     - 49.7
   * - after the mend, ss_passive_low, -40 C, 0.81 V
     - 2284
     - 520
     - 310
     - 61.1
     - 71.3

The hand figure is 8.8 degrees high before the mend, where the pair is more
peaked than the two-pole form gives, and 10.2 degrees low after it, where the
form's pair and doublet take 28.9 degrees and the loop loses 18.7.
``tests/phase_margin_hand.test`` compares the two from fixtures in
``tests/cases`` with a tolerance of 10 degrees, and the case after the mend
is a listed miss. A factor of 2 in the pole at OUT moves the hand figure by
5 to 19 degrees, so it is caught when it moves the figure away from the
simulation (halving after the mend, doubling before it) and missed the other
way, and those two cases are listed misses too. A factor of 2 in the frequency
of eq. 9 moves the figure by 0.5 to 4 degrees and one in the mirror's pole by
0.3 to 6 degrees, inside the tolerance, so no hand figure of this form catches
them at these points.

Corners kept in CI
------------------

``ss_passive_low`` is a ``[[corner]]`` of ``signoff/opamp.toml``. It is the
one crossing where a binding row missed before the mend, and it holds the
least phase margin of all points after it. Each row sweeps it over the three
temperatures and supplies, so CI runs nine more points of the ac bench. No
primitive row missed at a crossing, so no primitive corner was added.

PSRR
----

The supply reached OUT through the cascodes. At fs, -40 C and 0.81 V the
bias nodes VBP and VBPC follow VDD within 1.2 %, and the fold nodes XA and XB
follow it by 0.93 and 0.87, while the cascodes' drains MD and N1 stay still.
Each cascode therefore carries the supply signal from source to drain, and
its output conductance turns it into about 36 nA/V. Before the mend N1 sat
80 mV above MD, since N1 is the gate voltage of the short driver M9 and MD
that of the long mirror. M6 kept 88 mV across it against 161 mV for M5, and
its output conductance was 1.9 times M5's. XB then followed VDD 58 mV/V less
than XA, and the fold sources' and the input pair's output conductance turned
that difference into 3.35 nA/V at N1, which the mirror does not cancel.
Referred to the input through 3.69 uA/V, that is 0.91 mV/V, or 60.8 dB.

The point is worst because N1 is highest with slow NMOS when cold (0.535 V
against 0.448 V at tt, 27 C), fast PMOS leave the fold sources the most, and
U_T is smallest at -40 C, so M6 sits nearest the edge of saturation. At
0.99 V M6 has at least 254 mV and every point gave 79.9 dB or more. Holding
VBP at its DC value cut PSRR to 47 dB, but making it follow VDD exactly
changed nothing, and the second stage carried 2 % of the error. These figures
come from runs of the ac bench's supply source on the schematic with single
paths removed, made for this study with scratch decks that are not part of
the project.

The mend gives the mirror's lower devices a W/L 6.25 times lower at the
same 90 um2, 2 fingers of 3/15 um, which brings MD within 20 mV of N1 at
every point, so that M5 and M6 work at one point. PSRR after extraction rose
from 61.5 to 72.7 dB at fs, -40 C, 0.81 V and now holds 70 dB at every locked
point and crossing. The CMRR rose with it, from 82 to 94 dB. The unity-gain
frequency fell by about 5 kHz, since less of CC2's current is lost in M8L, and
the noise rose by 11 nV/rtHz. The mirror cell grew from 814 to
1,481 um2, and the op-amp's bounding box with it. The margin is thin under
mismatch. On the schematic with these devices, 10 mismatch samples at
fs, -40 C, 0.81 V gave 65.4 to 77.6 dB, 3 of them under 70 dB.

Review
------

Before the mend was built, one reviewer who had no part in it got the
requirements and the plan and looked for a case that breaks it. The findings
and their outcome are rows 13.1 to 13.7 of *Design review*, section Crossing runs. The
one that changed the design was the rising slew, which fell under 40 V/ms with
500 nA in the output stage, so the output stage takes 550 nA.

Not done
--------

The final design was not run under mismatch beyond the 40-sample offset row
of sign-off, and the slew bench does not exist yet. The reviewer's mismatch,
start-up and slew runs were made on the plan before the PSRR change and the
550 nA output stage.
