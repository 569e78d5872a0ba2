.. ------------------------------------------------------------------------------
.. bias-regulation-gain.rst  low gain of the MID regulation loop
.. ------------------------------------------------------------------------------

Reference MID sat up to 27 mV below its target
==============================================

1 Cause
=======

copsteer_bias holds the reference's MID (MIDA) at the tail replica's MIDT
through the PMOS pair Mp1 and Mp2, whose output current drives VBN through
the diode Md. The diode's low impedance keeps the VBN pole above the loop's
crossing, but it also leaves the regulation loop, broken at Mp1's gate, with a
gain of only 1.1 to 1.3. A voltage injection at Mp1's gate in a copy of the
loop bench read 1.28 at 1 kHz (typ, 4 mA). MIDA then sat 3 mV to 27 mV below
MIDT over the corners (section 3).

The loop row did not show it, because the loop bench broke the loop only at
VBN, between Md's gate and its drain. That break reads Md's own diode loop,
with 52 dB to 55 dB at 1 kHz, and not the regulation.

2 Fix
=====

A second, integrating path is placed beside the fast one. The small PMOS pair
Mga and Mgb, with its tail Mgt and the NMOS mirror Mgn1 and Mgn2, compares
MIDA with MIDT on the high-impedance node Y, which the 1.7 pF MIM capacitor Cy
holds. Y drives Mx, which sinks current from VBN. Md and MdB were cut from 31
to 27 fingers, so Mp2 gives more current than Md takes and Mx sinks the
difference (11 uA to 14 uA), which lets the trim move VBN both ways. Above
about 1 MHz the trim hands over to the fast path, so the VBN crossing and its
margin are nearly those of the first circuit.

The mirror's own offset sets the residual error, because Mx holds Y wherever
VBN needs it and the mirror's two drains then differ. Mx is therefore made of
eight fingers of the mirror device (1u x 4u), so Y sits at the mirror's gate
voltage (GM) when Mx carries eight times Mgn1's current, which is about what
the missing Md fingers leave for it.

Broken at Mp1's gate alone the loop now reads only 0.03, because the trim
still holds MIDA. Broken at the MIDA input of both amplifiers it reads 9.7
(typ, 4 mA, same copy), which MIDT's own dependence on VBN bounds, as at the
sources' gates. The difference MIDA - MIDT, which both amplifiers see, gets
the trim's full gain, and section 3 gives what remains of it.

The loop bench now breaks the loop at the reference sources' gates as well
(doc/stability.rst), and the full-scale bench prints MIDA - MIDT at code 255
(row mid_error, within 5 mV).

3 Figures
=========

The table gives MIDA - MIDT and the full-scale error before and after the fix,
from `signoff sim signoff/copsteer.toml fullscale --corner NAME --at hi=N`,
one corner at a time, on the schematic bias with the extracted array. The
bench did not converge on the first circuit at slow, 4 mA (section 5), so
that point comes from a copy of the bench with itl2 raised.

+--------+-------+--------------+--------------+-----------+-----------+
| Corner | Range | MIDA - MIDT, | MIDA - MIDT, | FS error, | FS error, |
|        |       | before       | after        | before    | after     |
+========+=======+==============+==============+===========+===========+
| typ    | 2 mA  | -9.06 mV     | +0.47 mV     | 0.24 %    | 0.26 %    |
+--------+-------+--------------+--------------+-----------+-----------+
| typ    | 4 mA  | -17.42 mV    | +0.09 mV     | 0.35 %    | 0.39 %    |
+--------+-------+--------------+--------------+-----------+-----------+
| slow   | 2 mA  | -3.18 mV     | +0.70 mV     | 0.42 %    | 0.43 %    |
+--------+-------+--------------+--------------+-----------+-----------+
| slow   | 4 mA  | -11.21 mV    | +0.33 mV     | 0.49 %    | 0.53 %    |
+--------+-------+--------------+--------------+-----------+-----------+
| fast   | 2 mA  | -18.68 mV    | -0.02 mV     | 0.12 %    | 0.19 %    |
+--------+-------+--------------+--------------+-----------+-----------+
| fast   | 4 mA  | -26.65 mV    | -0.35 mV     | 0.51 %    | 0.61 %    |
+--------+-------+--------------+--------------+-----------+-----------+

The full-scale error is given as a magnitude, and every figure is a shortfall.
It grows by up to 0.1 % at the fast corner in the 4 mA range, because MIDA now
sits 27 mV higher there and lifts VBC and the IREF pin with it (section 7).
The other corners move by less than 0.05 %.

4 Attempts
==========

Each attempt was run with the full-scale bench and the loop bench at the
corners named, one at a time. The limit on both margins is 60 deg.

+---+---------------------------------------+------------------+----------------+
| # | Trim                                  | MIDA - MIDT      | Margin at VBN  |
+===+=======================================+==================+================+
| 1 | Mgt 1u x 0.5u (6 uA), Mga and Mgb     | -2.09 mV typ,    | 61.9 deg fast, |
|   | 4u x 1u, Mgn1 and Mgn2 1u x 2u, Mx    | -2.93 mV fast,   | 63.1 deg typ,  |
|   | four source fingers (2.4u x 2u), Cy   | 4 mA             | 2 mA           |
|   | 1.7 pF                                |                  |                |
+---+---------------------------------------+------------------+----------------+
| 2 | Mgt 1u x 1u (3.5 uA), Mga and Mgb     | -1.68 mV typ,    | 65.2 deg fast, |
|   | 4u x 2u, Mgn1 and Mgn2 1u x 4u, Cy    | -2.29 mV fast,   | 65.5 deg typ,  |
|   | 2.4 pF                                | 4 mA             | 2 mA           |
+---+---------------------------------------+------------------+----------------+
| 3 | as 2, Mx eight fingers of 1u x 4u     | -0.35 mV to      | 64.7 deg to    |
|   |                                       | +0.70 mV, every  | 72.4 deg       |
|   |                                       | corner           |                |
+---+---------------------------------------+------------------+----------------+
| 4 | as 3, Cy 1.7 pF                       | as 3             | 63.8 deg to    |
|   |                                       |                  | 71.4 deg       |
+---+---------------------------------------+------------------+----------------+

Attempts 1 and 2 left an error of about 2 mV, which did not fall when the
trim's gain was doubled. It was the mirror's systematic offset: Y stood at
0.489 V against 0.417 V on GM, so Mgn2 sank 26 nA more than Mgn1. Attempt 3
put Y at GM by building Mx from the mirror device. Its range change settled
in 1007 ns at typ, 4 mA (row range_settle, at most 1000 ns), because Y must
move by about 22 mV between the ranges and the 2.4 pF slowed it. Attempt 4,
the design as built, settles in 917 ns there (doc/stability.rst).

5 Full-scale bench
==================

The full-scale bench stopped at the slow corner. In the 4 mA range the first
circuit already failed at the last sweep point, where the last unary cell
turns on, because Newton's iteration needed more than the 50 steps that
ngspice allows a sweep point. With the trim the 2 mA range also failed at its
first point, at 1 % of the reference current. The bench now sets itl2 to 2000
and a node set of 0.4 V on Y, and its sweep order is unchanged. Both only
guide the solver. At typ and fast the figures agree within 0.0002 % of full
scale and 0.01 mV with and without them.

6 Other rows of the bias
========================

Every other row that the bias touches is met at typ, slow and fast in both
ranges, from `signoff sim signoff/copsteer.toml BENCH --corner NAME --at
hi=N` run one at a time. The trim and the shorter Md add 1203 um2 to the
bias, which now takes 3998 um2 (bias_area_um2), most of it Cy.

+-------------------------------------+-------------------+-------------------+
| Row                                 | Limit             | Worst             |
+=====================================+===================+===================+
| bias_stability, both breaks         | at least 60 deg   | 63.8 deg, fast,   |
|                                     |                   | 2 mA, at VBN      |
+-------------------------------------+-------------------+-------------------+
| range_settle                        | at most 1000 ns   | 983 ns, fast,     |
|                                     |                   | 4 mA              |
+-------------------------------------+-------------------+-------------------+
| startup_overshoot                   | at most 10 %      | 0.005 %, slow,    |
|                                     |                   | 4 mA              |
+-------------------------------------+-------------------+-------------------+
| kick_vbn (4 mA only)                | at most 90 uV     | 51.5 uV, fast     |
+-------------------------------------+-------------------+-------------------+
| kick_vbc (4 mA only)                | at most 3.8 mV    | 0.43 mV, fast     |
+-------------------------------------+-------------------+-------------------+
| ref_cas_margin                      | at least 50 mV    | 104.7 mV, fast,   |
|                                     |                   | 2 mA              |
+-------------------------------------+-------------------+-------------------+
| src_margin                          | at least 100 mV   | 135.5 mV, slow,   |
|                                     |                   | 4 mA              |
+-------------------------------------+-------------------+-------------------+
| full_scale_budget                   | at most 0.7 %     | 0.61 %, fast,     |
|                                     |                   | 4 mA              |
+-------------------------------------+-------------------+-------------------+

The range change settled in 293 ns to 414 ns before the trim and now takes
809 ns to 983 ns, because the trim removes the last 1.5 % with a time
constant near 230 ns (doc/stability.rst).

7 Full-scale budget at fast_hot_low
===================================

At the crossing fast_hot_low (ff, 1.14 V, 85 C, bcs passives) the full-scale
error reads 0.79 % in the 4 mA range, over the bias's own 0.7 % (row
full_scale_budget, which CI judges at the locked corners only). The first
circuit read the same 0.79 % there (doc/crossings.rst), so the low MIDA was
not its cause. The current lost from the IREF pin was
found by reading the bias's device currents at code 255 in a copy of the
full-scale bench at that crossing. Of the 100 uA, the reference carries
99.11 uA.

+----------------------------------------------+-----------+
| Path                                         | Share     |
+==============================================+===========+
| reference source's 2 Mohm, at 0.707 V        | 0.35 %    |
+----------------------------------------------+-----------+
| gate leakage of Mcbc                         | 0.34 %    |
+----------------------------------------------+-----------+
| Mrange, off, leakage into half B             | 0.16 %    |
+----------------------------------------------+-----------+
| reference source's compliance                | 0.035 %   |
+----------------------------------------------+-----------+
| array against 40 x the reference, excess     | -0.10 %   |
+----------------------------------------------+-----------+

The trim raises MIDA by 24 mV to 27 mV at the fast corners, and VBC and the
IREF pin rise with it, so every leakage above grows. At fast, 4 mA the
reference lost 0.07 % more than in the first circuit and the array's ratio
fell by 0.03 %.

Three changes were tried at that crossing with the same copy of the bench.
None was kept.

+---+--------------------------------------------+-----------+----------------------------------+
| # | Change                                     | FS error  | Result                           |
+===+============================================+===========+==================================+
| 1 | none, the design as built                  | 0.79 %    |                                  |
+---+--------------------------------------------+-----------+----------------------------------+
| 2 | Mcbc halved to 300u x 4u                   | 0.63 %    | margin at VBN 59.9 deg at fast,  |
|   |                                            |           | 2 mA, under the 60 deg limit     |
+---+--------------------------------------------+-----------+----------------------------------+
| 3 | Mswr and Mrange at 32u x 1u                | 0.94 %    | Mrange leaks 0.30 uA, so its     |
|   |                                            |           | leakage follows its width        |
+---+--------------------------------------------+-----------+----------------------------------+
| 4 | Mrange alone at 8u x 0.5u                  | 0.72 %    | still over, and Mrange no longer |
|   |                                            |           | matches Mswr (not run further)   |
+---+--------------------------------------------+-----------+----------------------------------+

The row stays at 0.79 % at that crossing, and signoff/pending holds it.
