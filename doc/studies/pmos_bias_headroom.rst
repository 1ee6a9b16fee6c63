PMOS bias headroom at sf, -40 C
===============================

This study tests a case from the second review of the plan (issue 6, case 1). The case
says that the PMOS bias branch cannot carry its 100 nA at sf, -40 C and 0.81 V when the
diode MB2 is sized like the planned fold sources, so that VBP and every PMOS current
collapse. The op-amp is not sized yet (issue 3), so we simulated the bias branch alone.

Circuit
-------

The NMOS composite diode MB0 takes 100 nA from an ideal source at VDD and sets VBN. The
NMOS composite MB1 copies it and pulls the current through the PMOS composite diode
MB2, whose gate is VBP. The deck hangs three such branches on one MB0, one for each
sizing of MB2. It also puts each MB2 on an ideal 100 nA sink, which shows the V_SG that
the diode needs at 100 nA whatever the supply. A single pfet_01v8_lvt of 4 um by 1 um,
with V_SD held at 0.45 V and its gate swept, gives the device figure that the plan's
headroom table quotes (the plan, section Operating point and headroom).

.. list-table:: Device sizes, W by L in um
   :header-rows: 1

   * - Device
     - Type
     - Lower device
     - Upper device
   * - MB0, MB1
     - nfet_01v8_lvt
     - 2 by 4
     - 16 by 2
   * - MB2, planned
     - pfet_01v8_lvt
     - 5 by 20
     - 10 by 5
   * - MB2, W/L of 4
     - pfet_01v8_lvt
     - 24 by 6
     - 32 by 1
   * - MB2, W/L of 8
     - pfet_01v8_lvt
     - 48 by 6
     - 64 by 1

The planned sizing follows the offset budget of the plan (section Noise and offset),
which puts the fold sources' lower devices at a g_m/I_D of about 10 V^-1. In this
composite a W/L of 0.25 gives 10.0 V^-1 at tt, 27 C and 100 nA. The plan's 300 um2 at
200 nA, scaled to 100 nA, would be 150 um2 at that W/L and would need L of about
24.5 um. The kit's pfet_01v8_lvt model bins end at L = 20.2 um, so we used the same
W/L at L = 20 um. The other two sizings span the range that the case proposes, at about
the 150 um2 of the scaled plan and at twice it. Every upper device has eight times the
W/L of its lower device. The NMOS sizes are study values only. Note that sf is the fast
NMOS corner of this kit, so MB1 needs little of the supply here.

Results
-------

.. list-table:: Bias branch, one run of the deck at each point
   :header-rows: 1

   * - Point
     - MB2
     - MB2L g_m/I_D at 100 nA (V^-1)
     - MB2 V_SG at 100 nA (V)
     - Branch current (nA)
     - MB2 V_SG in the branch (V)
     - MB1L V_DS (V)
     - MB1U V_DS (V)
   * - sf, -40 C, 0.81 V
     - planned
     - 13.0
     - 0.834
     - 51.9
     - 0.791
     - 0.018
     - 0.002
   * - sf, -40 C, 0.81 V
     - W/L of 4
     - 21.2
     - 0.684
     - 99.2
     - 0.683
     - 0.074
     - 0.053
   * - sf, -40 C, 0.81 V
     - W/L of 8
     - 21.7
     - 0.651
     - 99.4
     - 0.651
     - 0.075
     - 0.084
   * - tt, 27 C, 0.9 V
     - planned
     - 10.0
     - 0.594
     - 99.8
     - 0.594
     - 0.089
     - 0.217
   * - tt, 27 C, 0.9 V
     - W/L of 4
     - 18.3
     - 0.409
     - 100.1
     - 0.409
     - 0.091
     - 0.400
   * - tt, 27 C, 0.9 V
     - W/L of 8
     - 19.3
     - 0.372
     - 100.1
     - 0.372
     - 0.091
     - 0.437

.. list-table:: Single pfet_01v8_lvt, 4 um by 1 um, 100 nA, V_SD = 0.45 V
   :header-rows: 1

   * - Point
     - V_SG (V)
   * - sf, -40 C
     - 0.655
   * - tt, 27 C
     - 0.370

All figures come from one batch run of ngspice-45 on one thread, which takes 11 to 15 s.
PDK_ROOT must point at the folder that holds sky130A.

.. code-block:: sh

   ngspice -b doc/studies/pmos_bias_headroom.sp

The deck prints each figure on a line of its own, such as
``sf planned branch_current_na = 51.9255``. It uses fixed values only, with no process or
mismatch draws, and writes no files.

Outcome
-------

The case holds, and the shortfall is larger than it says. The single 4/1 device needs
0.655 V at sf, -40 C, as the case and the plan's device table state. The planned diode
needs 0.834 V at 100 nA, which is more than the whole 0.81 V supply before MB1 takes any
of it. The case puts the cost of a g_m/I_D of 10 at about 0.1 V, but the planned diode
needs 0.15 to 0.18 V more than the two weak-inversion ones. In the branch, MB1 is left
with 19 mV and only 51.9 nA flows, so every PMOS source biased from VBP would be set for
about half its current. At tt, 27 C and 0.9 V the same branch carries 99.8 nA, so a run
at the nominal point alone does not show the fault.

The proposed fix works for this branch. With a W/L of 4 the branch carries 99.2 nA but
leaves MB1 only 0.127 V, short of the 0.14 V that the plan budgets for a composite at
-40 C. With a W/L of 8 it carries 99.4 nA and leaves 0.159 V.

The VBPC half of the case was not simulated. With the measured 0.655 V, its arithmetic
leaves 0.81 - 0.14 - 0.655 = 0.015 V for MB3, against the 0.08 V that the case gives
for it, so that part stands as a hand estimate only.

Rule for the sizing work
------------------------

The sizing work (``nakprim:sizing:script``) carries this rule.

* sf, -40 C and 0.81 V is a headroom point for every PMOS gate drive, VBP and VBPC, next
  to the two points of the plan's node table.
* MB2 and every PMOS source biased from VBP (the fold sources M3 and M4 and the output
  load M10) use a lower device of W/L at least 8 per 100 nA. At that point MB2 must need
  no more than 0.67 V, which is 0.81 V less the 0.14 V composite budget, and MB1 must keep
  at least 0.14 V. The script checks both by simulating the bias branch at that point,
  as this deck does.
* M5, M6 and the VBPC diode are sized so that MB3 keeps at least 0.08 V at the same
  point, checked by simulating the cascode bias branch.
* The fold sources regain offset through gate area, not through a low g_m/I_D. Their
  term in the plan's offset budget scales with g_m/I_D, and the area for a given term
  with its square. At the 19.3 V^-1 of a W/L of 8 at tt, 27 C, keeping the budget's
  0.8 mV takes about (19.3/10)^2 x 300 um2, near 1100 um2 per lower device, or about
  133 um by 8.3 um at the W/L of 16 that 200 nA needs. This is arithmetic on the plan's
  budget and was not simulated. The schematic Monte Carlo and
  the area row decide it.
* Fold sources nearer weak inversion are noisier, which undoes part of the noise fix of
  the plan review (finding 10). The noise at 1 kHz must be checked again with the new
  sizes.

After the CMRR mend a replica of the tail and the input pair takes the place of
MB1 and pulls the current through MB2 (*The op-amp under mismatch*, section The
mend). VBP is still set by MB2, and at sf, -40 C, 0.81 V it sits at 0.155 V,
which leaves the replica's halves 7 mV (design review row 22.1).
