Switch gates held at a shared low level that tracks the tail
=============================================================

1 Design
--------

The drivers pull their switch gates down to one shared level, VLO, which
copsteer_level sets from a replica of an on switch. MFO has the switch's
channel length and its gate at VDD, and a sink mirrored from four units of
the array (VBN and VBC) runs it at four times the switch's current density,
so VLO sits one switch VGS plus about 0.1 V below VDD. It follows the tail
over the corners and both ranges without a reference of its own. The table
gives the levels from the settle bench at 4 mA.

======  ============  ==============  ================
Corner  VLO (V)       Tail T (V)      T - VLO (mV)
======  ============  ==============  ================
typ     0.563         0.708           144
slow    0.476         0.589           113
======  ============  ==============  ================

The off switch therefore sees about -0.1 V from gate to source, and the
gate swings 0.64 V at typ where the first driver swung 0.75 V. The high
level stays at VDD.

Each output stage is a PMOS pull-up from VDD and an NMOS pull-down to VLO.
A falling gate would dump about 1.1 pC into VLO on a full-scale step (19
gates), which lifted a 13 pF decoupled VLO by 84 mV in the first block
runs. Each output therefore also has a bulk path to VSS, a PMOS whose gate
VB sits one PMOS VGS below VLO (replica MPR in the driver), in series with a
PMOS switch gated from the other side's predriver. The path takes most of
the charge and stops about 0.1 V above VLO, and the NMOS to VLO lands the
gate. VLO keeps 4500 um2 of PMOS capacitors to VDD (about 58 pF) and a
1 mA sink at 4 mA, and its kick on the full-scale step is 7.7 mV at typ.

2 Flipped follower lost its headroom at fast
--------------------------------------------

The first level cell was a flipped voltage follower, with the replica
switch as its follower and a shunt NMOS whose gate was the follower's
drain. In the block bench at fast (ff, 85 C, 1.26 V) that drain sat at
0.487 V against 0.442 V on VLO, so the follower was in triode and VLO fell
0.38 V below the tail instead of tracking it. The shunt's VGS falls at fast
while the tail rises, so the loop had no headroom there, and at typ its
second pole left VLO 37 mV high 1 ns after the edge even with 2.5 mA of
standing current. The follower is now a diode-connected replica switch
with a mirrored sink, which has no inner node to run out of headroom.

3 Fast gate edges kicked VBN
----------------------------

With the pull-down switches gated from the own side's predriver and 3u
predriver pull-ups, both gate edges took about 100 ps. The settle bench
(``signoff sim signoff/copsteer.toml settle --corner typ,slow --at hi=1
-j 2``) then read kick_vbn at 129 uV (typ) and 146 uV (slow), against the
90 uV of the row and 36 uV for the first driver. In the block bench the
tail rose 55 mV while both switches were on and fell 45 mV while both were
off, depending on which edge led, and the cascodes carried both to VBN.

The bulk path's switch is now gated from the other side's predriver, as
the first driver's pull-down was, and the predriver pull-ups are 1.5u, so
the pull-up gives way slowly and the falling gate hands its current over
to the rising one. The same command read 31 uV (typ) and 51 uV (slow) for
kick_vbn and 0.53 mV and 0.90 mV for kick_vbc.

4 Falling gate at 1 ns, not met
-------------------------------

The row gate_settle (at most 10 mV) is not met. The attempts below were
run with ``signoff sim signoff/copsteer.toml settle --corner typ,slow --at
hi=1 -j 2``, the first at typ alone and on the full-scale steps only,
before the carry steps were added.

=====================================================  ==========  ===========
Change                                                 typ (mV)    slow (mV)
=====================================================  ==========  ===========
16u pull-downs, 2u predrivers, 3000 um2 on VLO          7.1         not run
8u pull-downs, 3u predrivers, 3000 um2 on VLO           9.9         90.2
8u pull-downs, 1.5u predrivers, 4500 um2 on VLO         13.2        165.2
=====================================================  ==========  ===========

The first two also failed kick_vbn (section 3), so the third is the one in
the design. At typ the remaining distance is VLO's own rise from the
charge it takes. At slow the falling gate is still at 0.64 V 1 ns after
the clock edge: the predriver that times the gentle handover lets P rise
slowly, and the pull-down to VLO has only about 0.1 V of overdrive at
1.14 V and -40 C. The remaining fix is a gate drive for the pull-down
that does not come from the handover's slow predriver, for example a
separate fast inverter from the latch that turns the pull-down fully on
once the switch is off.

Three further changes were run with ``signoff sim signoff/copsteer.toml
settle --corner typ --at hi=1`` and the same command at ``--corner slow``
(with ``--out`` to a second folder). None of them is kept, and the design
is the third row of the table above. The table gives gate_settle_mv and
kick_vbn_uv with each figure as typ / slow.

===========================================================  ===============  ===============
Change from the design                                       gate (mV)        kick VBN (uV)
===========================================================  ===============  ===============
Pull-down gated by NOR of X and the inverse of P             15.9 / 194.6     46.5 / 70.2
Bulk path 16u, MPR 0.75u                                     6.2 / 134.1      117.8 / 139.1
Bulk path 16u, MPR 0.75u, predriver pull-downs 5u            6.7 / 146.4      111.7 / 129.6
===========================================================  ===============  ===============

The NOR turns the pull-down on only once P has risen, so that no current
runs from VDD through MOPU into VLO during the handover. It also loads X
and arrives after P, so the gate lands later and VLO's kick stays at 7.5
mV (typ). The wider bulk path with a lower VB takes more of the charge
to VSS and lands the gate nearer VLO, which cut VLO's kick to 5.6 mV and
met the row at typ. Its falling edge is then faster than the rising one,
both switches are off for a moment, and the tail dips and kicks VBN
negative at both steps. Faster predriver pull-downs speed the rising gate
but also the bulk switch of the other side, so the two edges stayed
apart. At slow every change leaves the gate more than 130 mV above its
level at 1 ns, because the crossing itself comes 460 to 510 ps after the
clock edge and the PMOS bulk path has little drive left near 0.6 V at
-40 C. Meeting the row at slow needs a pull-down that keeps its drive to
the end of the edge without a faster fall through the crossing, which
none of these changes gives.

5 Feedthrough and glitch
------------------------

The smaller gate swing and the gentle handover cut the glitch on the
full-scale step. The settle bench prints the largest lobe of the
differential output outside the band between the old and new levels,
within the period after the edge. The table gives the figures at 4 mA from
``signoff sim signoff/copsteer.toml settle --corner typ,slow --at hi=1 -j 2``
and, for fast, the same command at ``--corner fast``, whose figures were
read by rerunning ``python3 -m measure.settling`` on that run's folder
once falling gates were found by their drop (their low level lies above
VDD/2 at fast).

=====================  ===========  ===========  ===========
Figure                 typ          slow         fast
=====================  ===========  ===========  ===========
glitch_fs_pvs          2.17         1.85         2.43
glitch_carry_pvs       0.029        0.060        0.018
gate_settle_mv         13.2         165.2        7.4
settle_ns              1.10         1.55         0.91
kick_vbn_uv            30.8         50.5         38.5
kick_vbc_mv            0.53         0.90         0.53
=====================  ===========  ===========  ===========

The carry glitch is below the 0.1 pV s that -70 dBc at 83 MHz allows. The
switch sizes were left as they are.

6 Excess spur of the 21-in-64 tone, not met
-------------------------------------------

The row excess_spur_fu3 (at most -70 dBc) is not met. The runs below used
``signoff sim signoff/copsteer.toml tone_fu3 --corner typ --at hi=1`` (and
``hi=0``). The first driver was run on the same bench from a scratch
configuration that differs only in the driver's netlist.

==========================================  ==========  ==========
Driver                                      4 mA (dBc)  2 mA (dBc)
==========================================  ==========  ==========
first driver, PMOS pull-downs and bleeds     -71.6       not run
pull-downs to VLO, bulk path to VSS          -67.9       -65.9
==========================================  ==========  ==========

At 4 mA the new driver gave -63.9 dBc at slow and -70.3 dBc at fast
(``--corner slow,fast --at hi=1 -j 2``); 2 mA was not run at slow and
fast. Each of these runs took 370 to 410 CPU s, against 460 to 520 CPU s
for the 5-in-64 tone.

The largest excess bin of the new driver is bin 22, the alias of the
second harmonic, at -67.9 dBc, with the third harmonic's alias (bin 1) at
-74.4 dBc. An even-order term needs an error that does not change sign
with the step. The first suspect was VLO itself: the number of falling
gates, and so VLO's rise (7.7 mV on the full-scale step), follows the size of the step and not its sign, and the off
switches couple that rise to the outputs through their gate-drain
capacitance, in proportion to the number of cells on each side.

A run on the same bench at typ and 4 mA, from a scratch configuration in
which the level cell is an ideal 0.563 V source and everything else is
the design, ruled this out. It gave -68.4 dBc with bin 22 still the
largest, against -67.9 dBc with the level cell, so VLO's kick accounts
for about 0.5 dB. The table lists the largest excess bins at typ, 4 mA,
with the run described below.

==========================================  ==========  ==========
Driver                                      bin 22      bin 1
==========================================  ==========  ==========
first driver                                 -71.9       -71.6
design, ideal VLO                            -68.4       -75.2
design, ideal VBN and VBC                    -68.0       -75.4
==========================================  ==========  ==========

A second scratch run, with VBN and VBC held by ideal sources at their typ
levels (0.431 V and 0.703 V) and the level cell as designed, gave -68.0
dBc, so the bias kick is not the cause either. The most likely
source left is each switching cell's own edge. The falling gate lands through the slow
predriver and the bulk path while the rising gate comes from MOPU, so the
two edges differ in shape and each step's error can depend on its size
more than its sign. The next run should hold the two edges to the same
shape, for example with the bulk path replaced by a plain pull-down in a
scratch netlist, before the driver is changed again.

7 Withdrawn from the design
---------------------------

The level cell and the drivers above were withdrawn, and the first drivers
(PMOS pull-downs and bleeds, doc/notes/driver-leakage-low-level.rst) are back
in copsteer_core. The reasons are listed below.

- The static bench's DC sweeps no longer converged from point to point. A
  sweep at typ needed dynamic gmin stepping at 118 points where the first
  drivers need 16 (one cold start per nibble), and gmin and source stepping
  failed outright 6 to 18 times a sweep. One sweep took about 15 minutes
  against 60 to 90 s. The new bias with the first drivers runs a sweep in
  about 90 s, so the output stages to VLO are the cause.
- The 5-in-64 tone at the fast corner took 1065 to 1121 s of wall time in the
  same CI run, against about 500 s.
- With both, CI would have taken about 90 minutes against the 40 minutes of
  its budget.
- The 21-in-64 excess spur at typ, 4 mA was 3.7 dB worse than with the first
  drivers (section 6), and gate_settle was still not met at typ and slow.

The row gate_settle therefore stands in signoff/pending with the first
drivers' figure, and the attempts above are the record of the low-impedance
low level so far. A design that holds the low level with a low impedance must
keep the static sweep converging from point to point before it returns.

8 A stronger bleed on the first drivers
---------------------------------------

The first drivers' falling gate lands through a PMOS follower to VSS, and its
last 100 mV follow the follower's gm, which the 0.55 uA bleed set. A larger
bleed from VDD gives that follower more current and so a faster landing, with
no new node: the level stays local to each driver. A fit of the 21-in-64
tone's excess error, period by period, against the step and the code put the
third harmonic's image (bin 1) within the 0.5 ns before each current step,
where a cell's gate starts from a level that depends on how long it has been
off. The runs below used ``signoff sim signoff/copsteer.toml settle --corner
CORNER --at hi=1`` and ``... tone_fu3 --corner CORNER --at hi=0``, one run a
folder. The first three rows keep the second inverter fed from DN; the
others carry the fix of doc/notes/driver-side-skew.rst.

==========================================  ============  ============  ==============  ==============
Bleed (each side)                           gate typ      gate slow     fu3 2 mA typ    fu3 2 mA fast
==========================================  ============  ============  ==============  ==============
0.15u/10u, about 0.55 uA (CI run)            151.5 mV      135.6 mV      -65.28 dBc      -65.34 dBc
0.3u/1u, about 10 uA                         57.0 mV       not run       -65.31 dBc      not run
0.6u/1u, about 20 uA                         38.0 mV       not run       -66.38 dBc      not run
0.15u/10u, side skew fixed                   150.3 mV      not run       -67.16 dBc      -66.49 dBc
0.6u/1u, side skew fixed                     37.3 mV       not run       -71.02 dBc      -70.70 dBc
1u/0.5u, about 50 uA, side skew fixed        10.7 mV       15.7 mV       -72.06 dBc      -71.34 dBc
1.5u/0.5u, about 70 uA, side skew fixed      5.65 mV       9.35 mV       see below       see below
==========================================  ============  ============  ==============  ==============

Without the side skew fixed, bin 22 (the second harmonic's image) stays near
-65.3 dBc whatever the bleed, while bin 1 falls from -67.6 dBc to -72.8 dBc
with the 0.6u/1u bleed. With both, the largest bin at typ is bin 1 again, at
-71.0 dBc (0.6u/1u) and -72.1 dBc (1u/0.5u).

The static bench's sweeps lost their point-to-point continuation with every
larger bleed that they were run with (1u/0.5u was not run on them). At typ, with the second inverter still fed from DN, 2 (0.6u/1u)
and 4 (0.3u/1u) of 12 mismatch samples had a sweep restarted from zero. With
the side skew fixed, 0.6u/1u converged in all 12 samples at typ and slow but
restarted in every sample run at fast (11 of 11 before the run was
stopped), and 1.5u/0.5u converged at typ and restarted in 7 of 12 samples at
fast (``signoff sim signoff/copsteer.toml static --corner CORNER --at hi=1``).
Each restart came as a unary cell turned on. On one failing sweep (fast,
sample 2, nibble 0, 1.5u/0.5u), itl2 of 400, the turning cell's input moved
through half of VDD in an unrecorded point, and pull-downs of 12u that lower
the level from 0.68 V to 0.55 V each moved the first restart to a later point
but did not remove it. With the skew fixed and the first bleed, all 12
samples converge at fast, so a larger bleed would cost the static rows at fast, and the design keeps the
0.55 uA bleed. gate_settle and excess_spur_fu3 stay open. The best figures are
5.65 mV (typ), 9.35 mV (slow) and 3.07 mV (fast) for the falling gate with
1.5u/0.5u, and -72.06 dBc (typ) and -71.34 dBc (fast) for the 21-in-64 spur
at 2 mA with 1u/0.5u. The way left open is a bleed that the static sweep can
follow, which needs the reason a strong low level stops Newton's method when
a cell turns on.

The driver_switch bench read, with 1.5u/0.5u, 71 uA a driver at typ with
only the clock running (about 1.6 mW for the 19 drivers against the 0.4 mW
that the plan gives latches and drivers), a low level of 0.727 V (typ),
0.776 V (ss, -40 C) and 0.635 V (ff, 85 C, 1.14 V), and 15 to 61 nA of
off-side leakage for a 250 uA unary cell
(``signoff sim benches/crossings.toml driver_switch --corner
typ,slow_cold,fast_hot_low``).

9 The 70 uA bleed in the design
-------------------------------

The drivers now carry the 1.5u/0.5u bleeds of section 8 on both sides, with
the 3u pull-downs, 12u pull-ups and predrivers unchanged. Every driver is the
same cell. A bleed conducts only while its side is low, so one bleed of each
driver runs at all times.

9.1 Less current for the same landing
.....................................

A follower lands its gate with a conductance of at most its current over
the thermal voltage, and the 3u pull-down at 70 uA is in strong inversion,
with the level 0.28 V above the one of the 0.55 uA bleed. A wider pull-down
at a smaller bleed stays nearer weak inversion and lands as fast on less
current. The widths were compared on a copy of the driver_switch bench (one
unary cell switching, the other 18 parked), to which a reading of each
falling gate 1 ns after the clock input's falling edge was added, against
its level three cycles later. The copy was run with ``signoff sim`` from a
scratch configuration at the slow corner (ss, 1.14 V, -40 C), and is not
part of the project. The crossing is that of GP and GN, and the tail
minimum is the lowest tail voltage through either step, against 0.59 V at
rest. The table gives the figures.

=====================================  ==========  ==========  ==========  ==========
Pull-down, bleed (each side)           gate (mV)   drivers,    crossing    tail min
                                                   clock (uA)  (V)         (V)
=====================================  ==========  ==========  ==========  ==========
3u, 0.15u/10u (before)                  130.0       2.5         1.066       0.577
3u, 1.5u/0.5u                           9.0         60.8        1.074       0.577
12u, 1u/0.5u                            4.6         47.5        0.961       0.514
12u, 0.5u/0.5u                          9.3         26.7        0.958       0.514
12u, 0.6u/0.5u                          7.8         31.0        0.959       0.514
12u, 0.6u/0.5u, 16u pull-ups            13.1        31.0        0.989       0.530
6u, 0.7u/0.5u                           10.6        34.5        1.022       0.550
=====================================  ==========  ==========  ==========  ==========

The current is the driver's mean supply current over two cycles with only
the clock running. The 12u pull-down with a 0.6u/0.5u bleed lands within
7.8 mV on half the current, but the wider pull-down starts the falling edge
sooner and slows the rising one, since the other side's follower now fights
its pull-up. The crossing falls by 0.11 V, both switches are partly off,
and the tail dips 77 mV instead of 15 mV. Wider pull-ups raise the crossing
only a little and hold the falling gate up longer, so the landing is lost.

That design was run on the settle bench (``signoff sim
signoff/copsteer.toml settle --corner typ --at hi=1``, and slow, one folder
each), as attempt 1 below. gate_settle was met with 3.93 mV (typ) and 6.70
mV (slow), but kick_vbn read 277 uV (typ) and 269 uV (slow) against 90 uV,
negative at both steps, and the carry glitch rose to 0.104 and 0.116 pV s.
kick_vbc read 2.33 mV at both corners. The design therefore keeps the
narrow pull-down and the bleed of section 8. A wide follower that comes on
only once the crossing is past, for example gated from the other side's
gate, could keep the edges and still save the current, and was not tried.

9.2 Figures of the design
.........................

The runs below were made on 2026-12-23 from commit b7f9990, with
copsteer_array from its extraction and the other blocks from their
schematics, one run a folder and two at a time. The 21-in-64 tone was run
with ``signoff sim signoff/copsteer.toml tone_fu3 --corner CORNER --at
hi=RANGE``. The 23-in-64 tone is the same deck with a stimulus that
scripts/gen_stimulus.py's ``stimulus`` function wrote for
``schedule.tone_sequence(23)``, run from a scratch copy of the configuration
outside the project with ``post = "python3 -m measure.tone --cycles 23"``.
The table gives the excess spur in dBc, against the limit of -70 dBc.

=======  ==============  ==============  ==============
Corner   21 in 64, 2 mA  21 in 64, 4 mA  23 in 64, 2 mA
=======  ==============  ==============  ==============
typ      -71.57          -74.10          -72.70
slow     -75.89          -74.37          not run
fast     -70.89          -71.67          -70.82
=======  ==============  ==============  ==============

The 2 mA range at fast keeps the least margin, 0.9 dB at 21 in 64 and 0.8
dB at 23 in 64. The tone benches now print the drivers' supply current,
read on a 0 V source (vdrv in copsteer_core) that feeds the 19 drivers
alone, so the latch buffers and the clock buffer are left out. The mean
over the 64 tone samples is given in the table below, per driver, with the
power of all 19 from the same 21-in-64 runs.

=======  ==============  ==============  ==============
Corner   Range           Per driver      19 drivers
=======  ==============  ==============  ==============
typ      2 mA            92.3 uA         2.10 mW
typ      4 mA            92.6 uA         2.11 mW
slow     2 mA            81.3 uA         1.76 mW
slow     4 mA            81.5 uA         1.76 mW
fast     2 mA            109.5 uA        2.62 mW
fast     4 mA            109.9 uA        2.63 mW
=======  ==============  ==============  ==============

The supply power of the whole analog circuit in the 21-in-64 tone with DEM
off reads 7.33 mW at typ, 4 mA, and 8.13 mW at fast, 4 mA. The power row's
own bench, ``signoff sim signoff/copsteer.toml tone --corner typ --at hi=1
--at dem=1``, read 7.10 mW against the limit of 12 mW, with 83.2 uA a
driver (1.90 mW for the 19), an SFDR of 55.0 dBc and a hold margin of 207
ps.

The settle bench was run with ``signoff sim signoff/copsteer.toml settle
--corner CORNER --at hi=1`` at each corner, from the same commit. Its
figures at 4 mA are given in the table below. The 2 mA range was not run on
it.

=====================  ===========  ===========  ===========  ===========
Figure                 typ          slow         fast         limit
=====================  ===========  ===========  ===========  ===========
gate_settle_mv         5.65         9.34         3.07         10
kick_vbn_uv            49.6         43.6         51.4         90
kick_vbc_mv            0.419        0.379        0.431        3.8
settle_ns              0.97         1.02         0.93         3
glitch_fs_pvs          1.48         0.94         2.17
glitch_carry_pvs       0.027        0.027        0.022
=====================  ===========  ===========  ===========  ===========

gate_settle and excess_spur_fu3 are therefore met at every corner, and both
rows are off the pending list. The slow corner keeps 0.66 mV of margin on
gate_settle. The static sweep was not run on this design here. Section 8
found that the 1.5u/0.5u bleed restarted 7 of 12 samples at fast on the
static bench without Newton guards, so the static rows at fast rest on that
bench. With the guards of doc/notes/static-dc-convergence.rst, the guarded
static bench with this bleed swept all 12 samples without a restart at fast
in both ranges, with INL 0.285 LSB (2 mA) and 0.216 LSB (4 mA).
