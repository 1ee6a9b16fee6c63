Wiring at N1 and the compensation split
=======================================

The finding
-----------

The first extraction of the assembled op-amp kept the DC gain, supply current
and rejection of the schematic, but not its stability. With CC1 at two of the
eleven MiM units and CC2 at nine, the ac bench on the extracted netlist gave a
unity-gain frequency of 575 kHz and a phase margin of 19.6 degrees at ss,
-40 C and 0.81 V, where the schematic gives 446 kHz and 75.3 degrees.

Where the margin went
---------------------

The extracted netlist of that run was simulated again at the same point with
parts of its parasitics taken out.

====================================== ============= ===================
netlist                                 UGBW (kHz)    phase margin (deg)
====================================== ============= ===================
schematic                               446           75.3
extracted                               575           19.6
extracted, no wiring capacitance        484           59.0
extracted, wiring resistance shorted    574           19.9
extracted, no capacitance at N1         422           63.4
extracted, no capacitance at XM         534           32.2
extracted, no capacitance at MD         624           8.7
====================================== ============= ===================

The capacitance at the first-stage output N1 is what costs the margin. The
coupling capacitances of the extracted netlist add up to about 70 fF of wiring
at N1, in the cells that N1 passes through (the drains of M6 and M8U) and on the
top-level route from the cascodes through two channels to the mirror and the
driver's gate. The sizing took the gate of M9 for the whole of N1's
capacitance.

The same loss shows on the schematic with a bench capacitor from N1 to ground.
The loop gain peaks near the crossing, so the unity-gain frequency rises while
the margin falls. The split between CC1 and CC2 turned out to be the lever, as
the table below shows. We have not worked out the pole positions by hand. A
likely reason is that the current that CC2 returns through XM reaches N1 only
through the source of M8U, while CC1's current enters at the fold node XB.

Splits against added capacitance
--------------------------------

``doc/studies/compensation_split.tcl`` runs the ac bench with each split and a
bench capacitor at N1 over the process corners, both temperature ends and both
supply ends, and writes *Compensation split against capacitance at N1*, the
generated table beside it. Its figures, in short:

===== ===== ================ ==================== ===============
CC1   CC2   added at N1 (fF) least margin (deg)   least UGBW (kHz)
===== ===== ================ ==================== ===============
2     9     0                75.3                 214
2     9     70               27.1                 224
3     8     0                76.0                 195
3     8     70               69.5                 200
3     8     120              62.8                 204
===== ===== ================ ==================== ===============

A first sweep by hand with 70 fF added also tried 4 and 7 units (68.4 degrees,
187 kHz), 5 and 6 (66.1 degrees, 179 kHz), 4 and 8, 3 and 10 and 4 and 9. More
units lower the unity-gain frequency toward the 150 kHz row, which the passive
high corner lowers by another tenth or so, and more units on CC1 lower it too.

The choice
----------

CC1 now takes three of the eleven units and CC2 eight, in the sizing script,
the netlist and the cell dict. The total is unchanged, so the array keeps its
3 x 5 grid, with CC1 down the middle column. The sizing report gives the hand
figures of the new split, and the op-amp's spec rows are judged on the
extracted layout with it.

The split was changed again by the mend of *The crossing runs*, which gives the
cascodes more current and the mirror a faster pole. With those, CC1 takes two
units and CC2 nine, and the table above, made on the first design, no longer
describes the netlist.
