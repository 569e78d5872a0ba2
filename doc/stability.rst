.. ------------------------------------------------------------------------------
.. stability.rst  stability of the range mirror's loop
.. ------------------------------------------------------------------------------

=========================
copsteer bias loop margin
=========================

1 Loop
======

copsteer_bias closes one loop through VBN and VBC. IREF enters the reference
cascodes' drains, and Rx ties their gates to that node, so the node is VBC.
VBN drives the reference sources (MsrcA, and MsrcB in the 2 mA range), whose
current returns through the cascodes to VBC, so VBC integrates the difference
between IREF and the reference current on its decoupling (Mcbc). The
reference's MID (MIDA) follows VBC. The PMOS pair Mp1 and Mp2 compares MIDA
with the target MIDT and drives VBN through the diode load Md (and MdB in the
2 mA range). MIDT also depends on VBN through Msink and Mt, a second path of
the same sign. Every path of the loop passes through VBN.

The loop is broken at VBN, between the side that the drains of Mp2, Md and
MdB drive (VBND) and the side that holds every gate and capacitor on the net
(VBN). scripts/break_loop.py writes that copy of the schematic netlist
(build/loop/copsteer_bias_loop.spice) at every build: it moves the drains and
sources on VBN to VBND and leaves gates and two-terminal parts on VBN. A
0 V source from VBND to VBN closes the loop again, so the operating point is
that of the closed circuit.

The testbench (benches/loop.sp) holds this copy with copsteer_array as the
gate load. Each cell's tail runs through its own copsteer_switch with the gate
at VDD into copsteer_term, so every tail sits at the switch's source voltage
with full scale on OUTP. IREF is 100 uA with 2 Mohm and 1 pF, as in the other
testbenches.

2 Method
========

The loop gain is found by Middlebrook's double injection, in the form that
Tian and co-workers gave for a single probe. Two .ac runs from 1 kHz to 10 GHz
are made on the same operating point: a 1 V series voltage injection in the
probe, and a 1 A current injection into the gate side with the probe shorted.
With the voltage injection Tv = -v(VBND) / v(VBN), and with the current
injection Ti = i / (1 - i), where i is the probe's current from the gate side
to the drain side. The loop gain is

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which counts the loading of both sides as they are. measure/loop.py computes T,
the unity-gain frequency where abs(T) falls through 1, and the phase margin
180 deg + arg(T) there, with the phase unwrapped from the lowest frequency.
Where abs(T) crosses 1 more than once, the worst margin is reported with its
frequency. The tests in tests/test_loop.py check the formula against a
two-pole loop of known margin behind a drain side that is not stiff.

A loop whose gain never reaches 1 cannot be judged by a phase margin, so the
testbench then prints no figure and the run fails. The same holds where abs(T)
is below 1 at 1 kHz, where it never falls through 1 below 10 GHz, or where the
phase at 1 kHz is more than 45 deg from zero (positive feedback). The range
mirror's loop is a diode-connected reference with 40 dB to 52 dB of gain, so
no real case without a crossing is expected.

3 Results
=========

The table gives the margins from the run `signoff sim signoff/copsteer.toml
loop --corner typ,slow,fast --at hi=0,1 -j 2`, on the extracted
copsteer_array with the other blocks from their schematics. The limit is
60 deg (row bias_stability). Each run takes about 5 CPU seconds.

+--------+-------------+--------------+------------------+-------------------+
| Corner | Range       | Phase margin | Unity-gain       | Gain at 1 kHz     |
+========+=============+==============+==================+===================+
| typ    | 2 mA (hi=0) | 71.7 deg     | 9.06 MHz         | 53.4 dB           |
+--------+-------------+--------------+------------------+-------------------+
| typ    | 4 mA (hi=1) | 79.2 deg     | 7.41 MHz         | 54.4 dB           |
+--------+-------------+--------------+------------------+-------------------+
| slow   | 2 mA (hi=0) | 71.2 deg     | 11.02 MHz        | 55.1 dB           |
+--------+-------------+--------------+------------------+-------------------+
| slow   | 4 mA (hi=1) | 79.1 deg     | 9.07 MHz         | 54.6 dB           |
+--------+-------------+--------------+------------------+-------------------+
| fast   | 2 mA (hi=0) | 71.5 deg     | 7.68 MHz         | 52.0 dB           |
+--------+-------------+--------------+------------------+-------------------+
| fast   | 4 mA (hi=1) | 79.0 deg     | 6.30 MHz         | 52.9 dB           |
+--------+-------------+--------------+------------------+-------------------+

The dominant pole is VBC with Mcbc against the reference's transconductance
and the amplifier's gain, and the second is VBN, the 21 pF of the array's
gates against Md's conductance (about 0.5 mS). The 2 mA range has the lower
margin because the reference's transconductance is higher there while Md
carries the same current.

4 Start-up
==========

IREF comes from outside, but the amplifier's tail is biased from VBC (Mb), and
MIDT is held high while Mt is off, so copsteer_bias has a start-up circuit:
Msa senses VBN, and while VBN carries no current Msl pulls SU high and Mpu
holds MIDT low, so the amplifier drives VBN up as soon as IREF has charged
VBC. benches/startup.sp ramps the supply from 0 in 100 ns at full scale and
then changes RANGE both ways (rows startup_overshoot and range_settle). The
run `signoff sim signoff/copsteer.toml startup --corner typ,slow,fast --at
hi=1 -j 2` gave the figures below, each run taking about 48 CPU seconds.

+--------+-----------+----------------+-------------------+-------------------+
| Corner | Overshoot | Start-up, 0.5  | 4 to 2 mA, 0.5    | 2 to 4 mA, 0.5    |
|        |           | LSB            | LSB               | LSB               |
+========+===========+================+===================+===================+
| typ    | 0.00 %    | 1618 ns        | 757 ns            | 649 ns            |
+--------+-----------+----------------+-------------------+-------------------+
| slow   | 0.00 %    | 1484 ns        | 683 ns            | 598 ns            |
+--------+-----------+----------------+-------------------+-------------------+
| fast   | 0.00 %    | 1763 ns        | 857 ns            | 746 ns            |
+--------+-----------+----------------+-------------------+-------------------+


Later runs
==========

The VBC capacitor was halved to 2400 um2 after the runs above, so that its
gate leakage keeps full scale within 0.7%. In the CI run of 2026-12-22 from
21:51 to 22:25 UTC the phase margin reads 69.2 deg (fast, 2 mA) to 77.0 deg
(slow, 4 mA), and the range change settles in 293 to 414 ns. The README's
section 2.1 and the datasheet give that run's figures.
