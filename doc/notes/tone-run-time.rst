Tone run time
=============

First run
---------

The first tone run at typ was stopped after 45 minutes. A 24 ns piece of it
took 5470 time points, because `.tran 5p` also capped the time step at 5 ps,
and each Newton iteration cost about 13 ms of device evaluation for some
1900 PSP transistors. The array then still had one switch slice per unit,
510 devices of the 1900.

The switch became one cell per current cell with a units parameter (one
2.5u/0.5u finger per unit), which keeps the current density and removes 472
devices. The deck gives the time step a 100 ps ceiling and uses reltol 1e-3.
At typ, reltol 1e-3 and 1e-4 gave SFDR of 54.96 and 54.95 dBc, sample errors
of 0.0127 LSB both, and power of 5.419 and 5.421 mW. The run then took
about 9 CPU minutes. ngspice lowers trtol to 1 whenever XSPICE devices are
present.

Where the time goes
-------------------

With the deck of commit bfc39ad, ngspice's own counts (`rusage all`) for
the tone bench at typ, 4 mA, DEM off, were 15484 time points (11814
accepted, 3670 rejected) and 49738 Newton iterations in 492 s. Loading the matrix took
385 s, 7.7 ms an iteration for about 1370 PSP instances, factoring with
SPARSE 75 s and solving 13 s. Of the 154 time points of a period, about 126
fall in the 0.6 ns after each clock edge, with steps of 5 to 15 ps set by
the truncation error. The 100 ps ceiling sets the rest. The 12.5 periods
ahead of the window took 15 % of the points.

Candidates
----------

Each candidate was run over the whole record at typ, 4 mA, DEM off, and
compared with the same run at reltol 1e-4 (gear, trtol 1, 100 ps). The
table below gives the counts and figures. CPU seconds are not comparable
across rows, because the machine's load changed the cost of an iteration
from 6.4 to 11 ms, so the iterations are the measure.

+-------------------------------------+------------+--------+---------+--------+-------+--------+
| Setting                             | Iterations | SFDR   | Excess  | Sample | Power | Hold   |
|                                     |            | dBc    | dBc     | LSB    | mW    | ps     |
+=====================================+============+========+=========+========+=======+========+
| gear, SPARSE, the deck of bfc39ad   | 49738      | 54.922 | -80.54  | 0.0086 | 5.498 | 206.9  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+
| gear, reltol 1e-4, reference        | 95778      | 54.935 | -81.01  | 0.0086 | 5.499 | 205.8  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+
| gear, KLU                           | 49770      | 54.926 | -80.57  | 0.0086 | 5.498 | 206.9  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+
| gear, KLU, 400 ps ceiling           | 47429      | 54.939 | -80.78  | 0.0085 | 5.497 | 207.9  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+
| gear, KLU, trtol 7                  | 27359      | 54.929 | -81.08  | 0.0085 | 5.507 | 216.2  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+
| gear, KLU, chgtol 1e-13             | 29146      | 54.938 | -80.53  | 0.0085 | 5.505 | 216.5  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+
| trap, KLU                           | 36892      | 54.928 | -80.77  | 0.0087 | 5.501 | 210.4  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+
| trap, KLU, trtol 2                  | 31841      | 54.931 | -80.90  | 0.0086 | 5.502 | 205.6  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+
| trap, KLU, trtol 2, 200 ps ceiling  | 29760      | 54.931 | -80.89  | 0.0086 | 5.502 | 205.7  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+
| the same, lead of 2 samples         | 27357      | 54.929 | -80.89  | 0.0084 | 5.502 | 205.7  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+
| trap, KLU, trtol 3, 200 ps ceiling  | 24956      | 54.919 | -81.58  | 0.0085 | 5.503 | 212.9  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+
| trap, KLU, chgtol 1e-13             | 23876      | 54.943 | -80.80  | 0.0088 | 5.513 | 221.7  |
+-------------------------------------+------------+--------+---------+--------+-------+--------+

trtol above 1 is set with ``set xtrtol`` in the .control block, which takes
whole numbers only (1.5 ran as 1). The same comparison at slow is given in
the table below, at 4 mA on the 5-in-64 tone and at 2 mA on the 21-in-64
tone, with eight lead samples.

+----------------------------------------+------------+--------+---------+--------+
| Setting, tone                          | Iterations | SFDR   | Excess  | Hold   |
|                                        |            | dBc    | dBc     | ps     |
+========================================+============+========+=========+========+
| gear, SPARSE, 5-in-64                  | 52811      | 54.911 | -81.78  | 226.4  |
+----------------------------------------+------------+--------+---------+--------+
| gear, reltol 1e-4, 5-in-64             | 98707      | 54.939 | -81.44  | 227.0  |
+----------------------------------------+------------+--------+---------+--------+
| gear, KLU, 200 ps ceiling, 5-in-64     | 51100      | 54.929 | -81.54  | 226.5  |
+----------------------------------------+------------+--------+---------+--------+
| trap, KLU, 200 ps ceiling, 5-in-64     | 37074      | 54.934 | -80.85  | 229.3  |
+----------------------------------------+------------+--------+---------+--------+
| trap, KLU, trtol 2, 200 ps, 5-in-64    | 30060      | 54.945 | -81.59  | 237.1  |
+----------------------------------------+------------+--------+---------+--------+
| gear, SPARSE, 21-in-64                 | 52985      | 53.961 | -70.64  | 226.4  |
+----------------------------------------+------------+--------+---------+--------+
| gear, reltol 1e-4, 21-in-64            | 99019      | 53.976 | -70.65  | 227.1  |
+----------------------------------------+------------+--------+---------+--------+
| gear, KLU, trtol 2, 200 ps, 21-in-64   | 40993      | 53.813 | -71.35  | 239.2  |
+----------------------------------------+------------+--------+---------+--------+
| trap, KLU, trtol 2, 200 ps, 21-in-64   | 29684      | 53.938 | -66.51  | 237.5  |
+----------------------------------------+------------+--------+---------+--------+

The excess spur of the 5-in-64 tone lies near -80 dBc, within half a dB of
the numerical floor of reltol 1e-3: the old deck reads it 0.46 dB
above the reltol 1e-4 run at typ and 0.34 dB below it at slow. The 21-in-64
tone's spur is larger and less forgiving. At slow, 2 mA, the reference reads
-70.65 dBc, the old deck -70.64 dBc, gear with trtol 2 -71.35 dBc and
the trapezoidal rule with trtol 2 -66.51 dBc, which would fail the
excess_spur_fu3 row that the old deck meets. The trapezoidal rule does
not damp the stiff modes of the switching transients, and it is not used.

The hold margin moves with the time step for another reason. The logic's
clock is CLKD through an adc_bridge, which sees the crossing only at the
first time point after it, so hold_margin_ps carries that lag, up to one
step. At slow, 4 mA, every looser step control raised the hold margin by 10
to 13 ps, while the margin less the lag stayed within 2.5 ps of the
reference in every run.

The other candidates gave little or nothing. The array's 69 dummy units carry no
current, but their middle nodes couple to VBN and VBC through the extracted
wiring, and the array is the extraction itself. itl4 30 and maxord 3 left the
counts unchanged and abstol 1e-10 saved 1 %. The benches already save only
the vectors that their figures read.

Change
------

The decks keep gear, reltol 1e-3, trtol 1 and the 100 ps ceiling, and use
KLU, which reads the same figures as SPARSE to 0.03 dB. The tone now has two
lead samples ahead of its window, not eight (TONE_LEAD in
measure/schedule.py, stimuli regenerated). The output settles within 1.2 ns
and the bias kick leaves under 1 uV on VBN 4 ns after a full-scale step
(settle bench at typ), so the record is periodic after two samples. Two and
eight lead samples read the same figures at typ, 4 mA, to 0.002 dB,
0.0002 LSB and 0.02 ps. settle.sp uses KLU as well and keeps its own step
control.

Results
-------

The runs below are ``signoff sim signoff/copsteer.toml tone --corner
typ,slow,fast --at hi=0,1 --at dem=0 -j 2``, the same with ``--at hi=1 --at
dem=1``, ``tone_fu3 --corner typ,slow,fast --at hi=0,1 -j 2`` and ``settle
--corner typ,slow,fast --at hi=1``, on 2026-12-23, two at a time, on the
extracted array. CPU is ngspice's total analysis time. The figures before
are those of the CI run of 42a14c9 in the README, which the old deck
reproduces, and to more digits from runs of the old deck where they were
made (typ 4 mA, slow 4 mA, fast 2 mA and the 21-in-64 tone at slow 2 mA).

+--------+-------+-----+------------+--------+-----------------+-------------------+--------+
| Corner | Range | DEM | Iterations | CPU s  | SFDR dBc        | Excess dBc        | Hold   |
|        |       |     | after      | after  | before, after   | before, after     | ps     |
+========+=======+=====+============+========+=================+===================+========+
| typ    | 2 mA  | off | 45634      | 309    | 54.96, 54.940   | -79.9, -79.59     | 207.3  |
+--------+-------+-----+------------+--------+-----------------+-------------------+--------+
| typ    | 4 mA  | off | 45800      | 310    | 54.922, 54.915  | -80.54, -80.61    | 207.3  |
+--------+-------+-----+------------+--------+-----------------+-------------------+--------+
| typ    | 4 mA  | on  | 46147      | 307    | 54.975          | -76.1, -76.30     | 207.3  |
+--------+-------+-----+------------+--------+-----------------+-------------------+--------+
| slow   | 2 mA  | off | 48345      | 325    | 54.96, 54.956   | -80.6, -80.58     | 226.4  |
+--------+-------+-----+------------+--------+-----------------+-------------------+--------+
| slow   | 4 mA  | off | 48611      | 342    | 54.911, 54.907  | -81.78, -81.42    | 226.6  |
+--------+-------+-----+------------+--------+-----------------+-------------------+--------+
| slow   | 4 mA  | on  | 48888      | 329    | 55.005          | -75.9, -75.93     | 226.5  |
+--------+-------+-----+------------+--------+-----------------+-------------------+--------+
| fast   | 2 mA  | off | 41644      | 316    | 54.919, 54.919  | -77.93, -77.94    | 192.0  |
+--------+-------+-----+------------+--------+-----------------+-------------------+--------+
| fast   | 4 mA  | off | 42099      | 330    | 54.92, 54.932   | -80.2, -79.93     | 192.0  |
+--------+-------+-----+------------+--------+-----------------+-------------------+--------+
| fast   | 4 mA  | on  | 42526      | 317    | 55.021          | -76.0, -76.29     | 191.9  |
+--------+-------+-----+------------+--------+-----------------+-------------------+--------+

The 21-in-64 tone is given in the table below, DEM off.

+--------+-------+------------+--------+-----------------+-------------------+--------+
| Corner | Range | Iterations | CPU s  | SFDR dBc        | Excess dBc        | Hold   |
|        |       | after      | after  | before, after   | before, after     | ps     |
+========+=======+============+========+=================+===================+========+
| typ    | 2 mA  | 45656      | 291    | 54.09, 54.030   | -67.2, -67.09     | 207.3  |
+--------+-------+------------+--------+-----------------+-------------------+--------+
| typ    | 4 mA  | 46063      | 282    | 53.91, 53.959   | -70.2, -70.05     | 207.0  |
+--------+-------+------------+--------+-----------------+-------------------+--------+
| slow   | 2 mA  | 48679      | 328    | 53.961, 54.039  | -70.64, -70.72    | 226.4  |
+--------+-------+------------+--------+-----------------+-------------------+--------+
| slow   | 4 mA  | 48975      | 322    | 53.88, 53.853   | -72.1, -72.12     | 226.4  |
+--------+-------+------------+--------+-----------------+-------------------+--------+
| fast   | 2 mA  | 42176      | 356    | 54.04, 54.082   | -66.49, -66.32    | 192.0  |
+--------+-------+------------+--------+-----------------+-------------------+--------+
| fast   | 4 mA  | 42742      | 367    | 54.02, 53.981   | -69.7, -69.73     | 191.9  |
+--------+-------+------------+--------+-----------------+-------------------+--------+

The README gives no SFDR for the DEM-on tone. Where the old deck was run
here, sample error moved by at most 0.0003 LSB and power by at most 0.01 mW,
and the hold margins match the old deck's to within 0.4 ps. Every figure
moved by less than 0.1 dB or 2 % of its row but the 5-in-64 excess spur,
which moved by 0.27 to 0.36 dB at typ 2 mA, slow 4 mA and fast 4 mA, and the
DEM-on spurs. At slow, 4 mA, the excess spur went from 0.34 dB below the
reltol 1e-4 run to 0.02 dB above it. With two lead samples the
window starts six clocks earlier after reset, so DEM draws another stretch
of the LFSR sequence, and its spurs moved by up to 0.3 dB. The rows of
excess_spur_fu3 keep their status (typ 2 mA, fast 2 mA and fast 4 mA
outside).

settle, with KLU alone, read every figure as before to 0.2 %: settle_ns
1.0780, 1.1129 and 1.0553 ns, kick_vbn_uv 49.99, 51.53 and 54.76 uV,
gate_settle_mv 150.32, 133.67 and 160.00 mV at typ, slow and fast. It took
37563, 37415 and 35649 iterations in 299, 231 and 291 s, against 37284
iterations in 387 s for the old deck at typ. A trial with the trapezoidal
rule and trtol 2 took 27443 iterations but moved gate_settle_mv by 0.27 mV,
more than 2 % of its row.

Each tone run now takes 282 to 367 CPU seconds, against 437 to 492 s for
the old deck in this worktree and 449 to 562 s of wall time in CI. The 300 s
aim is not met. It needs about 30000 iterations a run, which only looser
step control gave here, at the cost of the 21-in-64 spur or the hold margin
above. Run side by side at typ, 4 mA, on an otherwise idle machine, the old
deck took 362 CPU seconds (49738 iterations, 50 s of factoring) and the new
one 282 s (45800 iterations, 10 s of factoring), 22 % less.

The lag of the adc_bridge could be taken out of hold_margin_ps by measuring
from the first time point after each CLKD crossing instead of the crossing
itself. With that, the hold margin would no longer bar looser steps, and the
21-in-64 spur would remain the figure that sets the step control.

In CI
-----

In the CI run R1 of the datasheet (commit e66bdc4, eight cores, with the
other runs of CI sharing them) the nine 5-in-64 tone runs took 292 to 410
CPU seconds of ngspice's analysis time, the six 21-in-64 runs 303 to 332 s
and the three settle runs 283 to 381 s, against 449 to 562 s of wall time
for the tone runs of the CI run at 42a14c9. The 5-in-64 runs at 2 mA are
the slowest, 375 to 410 s. The 300 s aim stays open in signoff/pending.

At the fast corner KLU does not reach the first operating point of the
tone, 21-in-64 and settle decks by Newton's method, and gmin and source
stepping fail too, so ngspice finds it by its transient operating point
(``Transient op finished successfully`` in run.log), which signoff notes as
a transient fallback. At typ and slow dynamic gmin stepping finds it. The
transient operating point runs the circuit for 10 us with its sources held
at their values at time zero, more than ten times the bias's start-up
settling of section 4.8 of the datasheet, so the bias loop has settled. A latch
left undecided there is written at its first transparent clock phase, in
the lead samples before the record. The fast figures of R1 agree with those
of the Sparse deck to 0.18 dB (excess_spur_fu3 at 2 mA: -66.32 against
-66.49 dBc) and 0.1 % (settle_ns, gate_settle_mv).
