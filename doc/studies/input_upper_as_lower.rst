Planted fault input_upper_as_lower on the schematic
====================================================

The fault
---------

The planted fault ``input_upper_as_lower`` gives the upper devices of the input
pair (M1U, M2U) the size of the lower ones (8 fingers of 5/1 um in place of 20
fingers of 5/0.5 um). It must fail the specification's 80 dB row of DC gain.
The sizing script runs it on the schematic at every corner and at the nine
supply and temperature points. Its table is in the sizing report (*Sizing of
nakprim_opamp*, section "Planted fault input_upper_as_lower").

The fault costs 0.2 to 0.7 dB of the gain at 1 Hz and 0.6 to 1.0 dB of the gain
at 1 mHz. Its least gain at 1 Hz is 100.8 dB, at fs, 85 C and 0.81 V, so it
passes the 80 dB row.

The figures in this study are those of the design before the mend of *The
crossing runs*. After the mend the sizing report gives a least gain of 96.6 dB
without the fault and 95.8 dB with it, both at fs, 85 C and 0.81 V, and the
table *Fault input_upper_as_lower against stronger first stages* was generated
again on the mended netlist.
The conclusion is unchanged.

The CMRR mend (*The op-amp under mismatch*, section The mend) made the lower
devices 12 fingers of 10/3 um, so the fault now gives the upper devices that
long channel. It raises the gain instead: on the schematic the least gain at
1 Hz is 100.1 dB with the fault against 97.5 dB without it, both at fs, -40 C
and 0.81 V (*Sizing of nakprim_opamp*, section "Planted fault
input_upper_as_lower"). The fault still passes the 80 dB row.

Why the folded stage hides it
-----------------------------

The input pair's output resistance sits at the fold nodes XA and XB, in
parallel with the fold sources and behind the folded cascodes M5 and M6. The
mirror below N1 has a lower resistance than the branch looking up into N1 (the
sizing report gives both), so the mirror sets most of the first stage's gain. A
drop of the pair's output resistance changes the upper branch, which carries
little weight.

Note also that the dominant pole lies near 0.7 Hz. The ac bench reads the DC
gain at 1 Hz, where the loop gain has already fallen about 5 dB under its DC
value. A change of the true DC gain shows at 1 Hz only in part.

Stronger first stages
---------------------

``doc/studies/fault_variants.tcl`` runs three variants with and without the
fault at seven points and writes *Fault input_upper_as_lower against stronger
first stages*, the generated table beside it.

============ ============================================================
variant      change
============ ============================================================
quiet        fold sources with an upper device of 32 fingers of 12/2.4 um
             (m of 10), about twice the output resistance of the design's
cascoded     a cascode of 16 fingers of 5/2 um between M8U and N1, its gate
             held 0.12 V above MD by an ideal source
both         the two changes together
============ ============================================================

The quieter fold sources add 1.5 dB at most. The cascoded pull-down raises the
gain at 1 mHz by 10 to 11 dB at 27 C, and both changes together by 13 to 14 dB.
At 1 Hz they add 2 dB at 27 C and up to 5 dB at fs, -40 C and 0.81 V. With both
changes the fault costs up to 3.0 dB at 1 mHz and 0.9 dB at 1 Hz. No variant
brings the faulted op-amp near 80 dB. The least faulted gain at 1 Hz in the
study is that of the design itself, 101.0 dB at fs, -40 C and 0.81 V.

Decision
--------

We keep the design without the cascoded pull-down. Neither variant catches the
fault, the reported gain at 1 Hz barely moves, and the cascode would need a
bias branch of its own, which the study replaced by an ideal source. The
design already meets the gain row with 21 dB to spare. The fault stays on the
pending list as a miss, with these figures, and the design was not weakened to
catch it.

Not done
--------

The cascode's bias was not designed, so the cascoded variant is a best case
and not a design. The variants ran at seven points, not at all 63.
