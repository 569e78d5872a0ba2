.. ------------------------------------------------------------------------------
.. stability.rst  stability of the range mirror's loop
.. ------------------------------------------------------------------------------

=========================
copsteer bias loop margin
=========================

1 Loop
======

copsteer_bias closes its loops through VBN and VBC. IREF enters the reference
cascodes' drains, and Rx ties their gates to that node, so the node is VBC.
VBN drives the reference sources (MsrcA, and MsrcB in the 2 mA range), whose
current returns through the cascodes to VBC, so VBC integrates the difference
between IREF and the reference current on its decoupling (Mcbc). The
reference's MID (MIDA) follows VBC. The PMOS pair Mp1 and Mp2 compares MIDA
with the target MIDT and drives VBN through the diode load Md (and MdB in the
2 mA range). MIDT also depends on VBN through Msink and Mt, a second path of
the same sign.

A second amplifier, the regulation trim, compares the same two nodes. Its
output Y is integrated on Cy (1.7 pF) and drives Mx, which sinks part of
Mp2's current from VBN. The trim gives the regulation its gain at low
frequency, and above about 1 MHz the fast path through Mp2 and Md takes over
(doc/notes/bias-regulation-gain.rst).

The loop is broken at two places. At VBN the break lies between the side that
the drains of Mp2, Md, MdB and Mx drive (VBND) and the side that holds every
gate and capacitor on the net (VBN). Md is a diode, so this break opens Md's
own loop together with the regulation. At the reference sources' gates the
break lies between VBN and the gates of MsrcA and MsrcB (VBNR), so it opens
the regulation through MIDA without Md's own loop. scripts/break_loop.py
writes the copy of the schematic netlist with both breaks
(build/loop/copsteer_bias_loop.spice) at every build. A 0 V source closes each
break, so the operating point is that of the closed circuit, and each break
is measured with the other one closed.

The testbench (benches/loop.sp) holds this copy with copsteer_array as the
gate load. Each cell's tail runs through its own copsteer_switch with the gate
at VDD into copsteer_term, so every tail sits at the switch's source voltage
with full scale on OUTP. IREF is 100 uA with 2 Mohm and 1 pF, as in the other
testbenches.

2 Method
========

The loop gain is found by Middlebrook's double injection, in the form that
Tian and co-workers gave for a single probe. At each break two .ac runs from
1 kHz to 10 GHz are made on the same operating point: a 1 V series voltage
injection in the probe, and a 1 A current injection into the gate side with
the probe shorted. With the voltage injection Tv = -v(drain side) / v(gate
side), and with the current injection Ti = i / (1 - i), where i is the
probe's current from the gate side to the drain side. The loop gain is

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which counts the loading of both sides as they are. measure/loop.py computes T
at each break, the unity-gain frequency where abs(T) falls through 1, and the
phase margin 180 deg + arg(T) there, with the phase unwrapped from the lowest
frequency. Where abs(T) crosses 1 more than once, the worst margin of that
break is taken. Both breaks are printed under their own names
(phase_margin_vbn_deg, phase_margin_ref_deg, with unity_gain_*_mhz and
loop_gain_*_db at 1 kHz), and phase_margin_deg, which the row bias_stability
judges, is the smaller of the two. The tests in tests/test_loop.py check the
formula against a two-pole loop of known margin behind a drain side that is
not stiff, and the choice of the smaller margin with either break the worse.

A loop whose gain never reaches 1 cannot be judged by a phase margin, so the
testbench then prints no figure and the run fails. The same holds at either
break where abs(T) is below 1 at 1 kHz, where it never falls through 1 below
10 GHz, or where the phase at 1 kHz is more than 45 deg from zero (positive
feedback).

3 Results
=========

The table gives both breaks from the loop bench of the CI run R5 of the
datasheet (``bash .ci/run`` in a clean clone of commit c3b80b4, 2026-12-24),
one run for each corner and range, on the extracted copsteer_array with the
other blocks from their schematics. The limit is 60 deg (row
bias_stability), and the smallest margin in R5 is 63.8 deg (fast, 2 mA, at
VBN). Each run took 5 s to 10 s of wall time. Single runs of `signoff sim
signoff/copsteer.toml loop --corner NAME --at hi=N` on the same circuit gave
the same figures.

+--------+-------+----------+-----------+---------+----------+----------+---------+
| Corner | Range | Break at VBN                   | Break at the sources' gates   |
|        |       +----------+-----------+---------+----------+----------+---------+
|        |       | Margin   | Unity     | Gain at | Margin   | Unity    | Gain at |
|        |       |          | gain      | 1 kHz   |          | gain     | 1 kHz   |
+========+=======+==========+===========+=========+==========+==========+=========+
| typ    | 2 mA  | 64.6 deg | 8.10 MHz  | 77.1 dB | 92.1 deg | 1.28 MHz | 19.9 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+
| typ    | 4 mA  | 70.5 deg | 6.69 MHz  | 78.9 dB | 87.7 deg | 1.25 MHz | 21.6 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+
| slow   | 2 mA  | 64.6 deg | 9.92 MHz  | 78.7 dB | 92.6 deg | 1.36 MHz | 19.2 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+
| slow   | 4 mA  | 71.4 deg | 8.24 MHz  | 79.3 dB | 88.2 deg | 1.34 MHz | 20.7 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+
| fast   | 2 mA  | 63.8 deg | 6.80 MHz  | 75.6 dB | 91.8 deg | 1.18 MHz | 20.0 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+
| fast   | 4 mA  | 69.3 deg | 5.64 MHz  | 77.3 dB | 87.7 deg | 1.16 MHz | 21.3 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+

The same bench, run one corner and range at a time with `signoff sim` on
the circuit before the trim, gave the figures below.

+--------+-------+----------+-----------+---------+----------+----------+---------+
| Corner | Range | Break at VBN                   | Break at the sources' gates   |
|        |       +----------+-----------+---------+----------+----------+---------+
|        |       | Margin   | Unity     | Gain at | Margin   | Unity    | Gain at |
|        |       |          | gain      | 1 kHz   |          | gain     | 1 kHz   |
+========+=======+==========+===========+=========+==========+==========+=========+
| typ    | 2 mA  | 69.7 deg | 9.16 MHz  | 53.5 dB | 98.8 deg | 1.07 MHz | 16.9 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+
| typ    | 4 mA  | 76.7 deg | 7.50 MHz  | 54.5 dB | 95.9 deg | 1.02 MHz | 18.3 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+
| slow   | 2 mA  | 69.5 deg | 11.12 MHz | 55.1 dB | 99.5 deg | 1.16 MHz | 16.1 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+
| slow   | 4 mA  | 77.0 deg | 9.15 MHz  | 54.6 dB | 97.1 deg | 1.10 MHz | 17.3 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+
| fast   | 2 mA  | 69.2 deg | 7.79 MHz  | 52.3 dB | 98.6 deg | 0.98 MHz | 17.1 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+
| fast   | 4 mA  | 76.4 deg | 6.39 MHz  | 53.4 dB | 95.9 deg | 0.93 MHz | 18.2 dB |
+--------+-------+----------+-----------+---------+----------+----------+---------+

At VBN the gain at 1 kHz is now that of the trim, which rolls off from about
10 kHz. Above a few hundred kHz the fast path and Md's own loop set the
curve, and the crossing lies at 5.6 MHz to 9.9 MHz. The trim's remaining
phase lag there and Md's four fewer fingers cost 5 deg to 7 deg of margin,
and the 2 mA range keeps the lower margin.

At the reference sources' gates the loop has one dominant pole, VBC on Mcbc.
With Mcbc halved in a copy of the bench (typ, 4 mA and fast, 2 mA) this
crossing moved from 1.2 MHz to 2.0 MHz. The gain at this break stays near
20 dB. MIDT follows VBN as well, and the trim holds only the difference of
MIDA and MIDT, so it added only 3 dB to 4 dB here.

4 Start-up
==========

IREF comes from outside, but the amplifier's tail is biased from VBC (Mb), and
MIDT is held high while Mt is off, so copsteer_bias has a start-up circuit:
Msa senses VBN, and while VBN carries no current Msl pulls SU high and Mpu
holds MIDT low, so the amplifier drives VBN up as soon as IREF has charged
VBC. The trim starts with Y at 0 V and Mx off, which is the direction that
start-up needs. benches/startup.sp ramps the supply from 0 in 100 ns at full
scale and then changes RANGE both ways (rows startup_overshoot and
range_settle, at most 10 % and 1000 ns), at every corner in both ranges. The
figures below are from the startup bench of R5, whose runs took 31 s to 41 s
of wall time each.

+--------+-------------+-----------+----------------+-----------+-----------+
| Corner | First range | Overshoot | Start-up, 0.5  | 4 to 2 mA | 2 to 4 mA |
|        |             |           | LSB            |           |           |
+========+=============+===========+================+===========+===========+
| typ    | 2 mA        | 0.000 %   | 1842 ns        | 824 ns    | 916 ns    |
+--------+-------------+-----------+----------------+-----------+-----------+
| typ    | 4 mA        | 0.000 %   | 1753 ns        | 823 ns    | 919 ns    |
+--------+-------------+-----------+----------------+-----------+-----------+
| slow   | 2 mA        | 0.000 %   | 2012 ns        | 735 ns    | 810 ns    |
+--------+-------------+-----------+----------------+-----------+-----------+
| slow   | 4 mA        | 0.006 %   | 1833 ns        | 735 ns    | 812 ns    |
+--------+-------------+-----------+----------------+-----------+-----------+
| fast   | 2 mA        | 0.000 %   | 1677 ns        | 891 ns    | 984 ns    |
+--------+-------------+-----------+----------------+-----------+-----------+
| fast   | 4 mA        | 0.000 %   | 1642 ns        | 887 ns    | 983 ns    |
+--------+-------------+-----------+----------------+-----------+-----------+

The settled levels lie within 0.39 % to 0.61 % of each range's nominal full
scale (level_error_pct), against the 3 % at which the measurement fails the
run (doc/notes/startup-level.rst).

In the CI run R1 (commit e66bdc4), before the trim, the range change settled
in 294 ns to 414 ns. After a change the fast path now settles within about
200 ns, and the rest is a tail of about 1.5 % that the trim removes with a
time constant near 230 ns (typ, 4 mA).
The fast corner meets the 1000 ns limit by only 16 ns. The RANGE step of the
testbench has no ramp, and its current shows no ringing after the first
200 ns, so the bench was left as it was.
