Static sweep did not converge at every mismatch sample
======================================================

Cause
-----

The first static deck stepped a code voltage in half codes and decoded it
to the 19 inputs, so at every half code the changing inputs sat at mid-supply
(five of them at a carry such as 159.5). Latches, drivers and both switches of
a cell were then near threshold together. The kit's PSP and r3_cmc models run
through OSDI with no Newton limiting, and a point that Newton's method missed
within itl2 iterations fell back to a cold restart: ngspice zeroes the
solution and steps gmin, then the sources, then runs a transient operating
point. In the sign-off run 11 of 36 sweeps stopped with "trouble with node
iref", some with a singular matrix at a switch's NOI node. Finer ramps, gshunt
of 1e-10 and 1e-9 S and gmin of 1e-10 S did not help.

Moving one input at a time from rail to rail is not enough on its own. A
reflected Gray walk of the binary nibble, one input flipped a step, failed at
every step that turned a cell of two or more units off (b1, b2 and b3 off, at
low and high codes alike), while every step that turned a cell on converged in
about 16 iterations. The failed iterates left the tails, VBN and IREF tens of
volts away, where the PSP junctions and gate currents blow up. Cutting the
reference current to 1% or 0.1% for such a step did not make it reliable, and
at the slow corner a tenfold step of the reference current failed as well.
Ramping the supply from 0 V failed near 0.13 V.

Fix
---

benches/static.sp runs one .dc sweep for each binary nibble, 16 in all, the
fewest that can cover 256 codes when no cell may turn off. Each sweep starts
cold at 1% of the reference current, restores it in four steps of a factor of
3.16 and then turns the 15 unary cells on one a step, so no cell is ever turned
off from one point to the next and every recorded point follows from the last
one. A cold start at full current failed once in 48 at the slow corner (CI's
draw, sample 2, nibble 8, where gmin and source stepping and the transient
operating point all failed). At 1% the same case converges, and a cold start
takes about half the iterations. The sweeps write static_0 to static_15, and
measure/linearity.py decodes each recorded point's code from its input
voltages and sorts them. The deck solves with Sparse 1.3 at reltol 1e-4, for
the reason given in the next section.

Fast corner on the extracted array
----------------------------------

The first version of this deck used KLU, eight ramp steps of a factor of 1.78
and reltol 1e-5. It converged in every sweep on the schematic array, but once
the array was extracted and the bias lines decoupled, the nominal sweep at the
fast corner aborted in 15 of 16 sweeps. The same deck on the schematic array
without wire loads aborted in 7 of 16. Each failure was a 16-unit cell turning
on, at the input's switching threshold: 5 mV input steps showed the latch
snapping between 0.635 V and 0.640 V, where Newton's method did not reach the
new state, while the same snap of the 1-unit cell converged. The failed
iterate drove IREF to NaN, and the cold restart at full current failed too.
The circuit's DC state was the same in every case, so the cause was the
linear solver's pivoting on the nearly singular Jacobian of a switching tail.

The attempts below were each one nominal sweep at the fast corner, with
`signoff sim` on copies of the deck in build/, in the 2 mA range.

+------------------------------------------------------------+--------------------+
| Attempt                                                    | Sweeps aborted     |
+============================================================+====================+
| reltol 1e-4, or itl2 300                                   | 3 and 1 of 16      |
+------------------------------------------------------------+--------------------+
| abstol 1e-9 with vntol 1e-5, gmin 1e-10, gshunt 1e-9, 1e-8 | 2, 6, 1 and 6      |
+------------------------------------------------------------+--------------------+
| each cell turned on at 32% or 10% of the reference current | 10 and 8           |
+------------------------------------------------------------+--------------------+
| VDD or the output supplies lowered for each cell turning on | 4 to 5, and 3     |
+------------------------------------------------------------+--------------------+
| transient operating point as the last fallback             | 1                  |
+------------------------------------------------------------+--------------------+
| KLU with pivrel 0.1 or 0.5                                 | 0 and 0            |
+------------------------------------------------------------+--------------------+
| Sparse 1.3                                                 | 0                  |
+------------------------------------------------------------+--------------------+

KLU with pivrel 0.5 then failed the current ramp at the slow corner for the
second and third draws, so it was dropped. Sparse 1.3 converged at every
corner and draw that was tried, but took 102 CPU seconds for a nominal sweep
at typ against 50 with KLU. reltol 1e-4 and four ramp steps of 3.16 in place
of eight of 1.78 bring it to 70 to 85 CPU seconds, with the nominal INL still
at 1e-5 LSB. A single Gray-code sweep and a walk that turns the 1-unit cell
off were also tried with Sparse 1.3. Both restarted from zero at the typical
corner whenever a cell was turned off, so the 16 sweeps stay.

A point that fails fails the run in every way that ngspice can take:

* A sweep that aborts leaves a short table or none, so codes are missing.
* gmin and source stepping restart from zero. A bistable witness node, set to
  1 by the first point of each sweep, falls to 0 on such a restart and the
  measurement rejects it. noopiter keeps ngspice from retrying a failed point
  from the failed iterate, and the transient operating point is off.
* Every recorded point must have each input within 5% of a rail, a
  thermometer code on the unary inputs, and each driver's GP and GN split by
  at least a quarter of VDD in the direction of its input, so a latch left
  undecided or in the wrong state fails.

Seeds and times
---------------

Every sweep of the final deck converged in the runs below, on the extracted
array with the decoupled bias, in the 2 mA range, on 2026-12-22. The draws
have these names: CI's draw is the default seed, the second draw is --seed 2
and the third draw is --seed 7. CI's draw at all three corners is `make mc`,
and the other draws are `signoff sim signoff/copsteer.toml static --corner
slow --samples 3 --seed S -j 3`. Each sweep made its 16 cold starts and no
other restart. The CPU time is the user time of the whole command divided by
the number of sweeps, with seven sweeps running at a time.

+--------+------------------------+---------+----------------------+----------------------+-------------+
| Corner | Draw                   | Samples | Worst INL            | Worst DNL            | CPU a sweep |
+========+========================+=========+======================+======================+=============+
| typ    | CI's draw              | 12      | 0.329 LSB            | 0.276 LSB            | 69 s        |
+--------+------------------------+---------+----------------------+----------------------+-------------+
| slow   | CI's draw              | 12      | 0.391 LSB (sample 7) | 0.329 LSB (sample 9) | 69 s        |
+--------+------------------------+---------+----------------------+----------------------+-------------+
| fast   | CI's draw              | 12      | 0.285 LSB            | 0.236 LSB            | 69 s        |
+--------+------------------------+---------+----------------------+----------------------+-------------+
| slow   | second draw (--seed 2) | 3       | 0.491 LSB            | 0.304 LSB            | not timed   |
+--------+------------------------+---------+----------------------+----------------------+-------------+
| slow   | third draw (--seed 7)  | 3       | 0.365 LSB            | 0.231 LSB            | not timed   |
+--------+------------------------+---------+----------------------+----------------------+-------------+

The first deck gave the figures below on the schematic array, with the same
draws, before the array was extracted.

+--------+------------------------+---------+----------------------+----------------------+
| Corner | Draw                   | Samples | Worst INL            | Worst DNL            |
+========+========================+=========+======================+======================+
| slow   | second draw (--seed 2) | 3       | 0.313 LSB            | 0.258 LSB            |
+--------+------------------------+---------+----------------------+----------------------+
| slow   | third draw (--seed 7)  | 3       | 0.370 LSB            | 0.321 LSB            |
+--------+------------------------+---------+----------------------+----------------------+
| slow   | CI's draw              | 12      | 0.461 LSB (sample 5) | 0.253 LSB (sample 4) |
+--------+------------------------+---------+----------------------+----------------------+
| typ    | CI's draw              | 12      | 0.382 LSB (sample 5) | 0.213 LSB (sample 4) |
+--------+------------------------+---------+----------------------+----------------------+
| fast   | CI's draw              | 12      | 0.326 LSB (sample 5) | 0.183 LSB (sample 4) |
+--------+------------------------+---------+----------------------+----------------------+

The sample numbers differ between the two, because the extracted array names
and orders its devices differently, so the same seed gives other draws. Of
each sweep's cost, the 16 cold starts take about half, because gmin stepping
from zero needs some 240 iterations against some 13 for a step.

Newton guards for strong driver bleeds
--------------------------------------

Bleeds of 0.6u/1u and 1.5u/0.5u on the drivers' followers made the sweeps
restart from zero at the fast corner, each time as a unary cell turned on
(doc/notes/driver-low-level.rst, section 8). A trace on a scratch copy of
the design with 1.5u/0.5u bleeds (fast, 4 mA, second draw, nibble 0, point
15, cell 10 turning on) showed that the restarted point is the correct
operating point, within 3e-10 V of the continued one on about 4700 nodes.
The driver flips between 0.640 V and 0.641 V of input in either direction,
with DN moving from 1.194 V to 0.051 V, so there is no second solution and
no hysteresis, and 20 sub-steps of the input still restarted. The cause is
Newton's method alone. With the strong bleed its iterates take the turning
cell's GP 0.2 to 0.35 V above VDD and its tail 0.2 to 0.4 V below VSS, and
the failure then runs through the bias loop, because holding VBN, VBC or
that cell's cascode and source gates kept the continuation.

benches/static.sp therefore carries two guards, each of which is zero at
every solution.

- A clamp on each of the 19 tails, a B-source that conducts 0.1 S only
  beyond 0.3 V outside the rails, sensed by a 0 V source (vguard0 to
  vguard18).
- In the 2 mA range, a 1 mS hold from VBN to its own value at the last ramp
  point (point 4, full current, no unary cell on). A first pass of each
  nibble runs the ramp alone to read that value, and the hold acts on the
  recorded points only, so the ramp itself is left free. It is sensed by
  vholdsense. In the 4 mA range the clamps alone kept the continuation, so
  the hold is off there and its column reads 0. Whether the 2 mA range
  needs the hold once the clamps are in was not run on this deck.

The witness stays as it was, so a restarted point still fails. The static
measurement fails a sweep where a clamp carries more than 1 pA or the hold
more than 1 nA at any point. It prints the largest hold current (hold_na)
and the full-scale shift that it can cause (hold_shift_lsb), taken as 255
times the hold current over the 62 uA of the VBN diode load, which every
unit copies. The bias loop lowers the real shift, so the figure is an upper
bound. The first passes cost 16 more cold starts in the 2 mA range.

The runs below were made on 2026-12-23 with the deck of commit 26622b4,
each with ``signoff sim signoff/copsteer.toml static --corner CORNER --at
hi=H --samples 12 -j 1`` (make mc's bench at one corner), on the extracted
array with the other blocks from their schematics. The trial bleed
(1.5u/0.5u on MOPB and MONB) was an edit of the driver's schematic in the
working tree that was not kept. A sweep counts as continuous when it ran
with its own cold starts alone (16, or 32 with the first passes) and no
other restart. The CPU time is the user time of the command over the 12
samples, one simulation at a time and two commands at once.

+-------------+--------+-------+------------+------------+------------+------------+------------+
| Driver      | Corner | Range | Continuous | Worst INL  | Worst DNL  | Largest    | CPU a      |
|             |        |       |            | (LSB)      | (LSB)      | hold (nA)  | sample     |
+=============+========+=======+============+============+============+============+============+
| 1.5u/0.5u   | fast   | 4 mA  | 12 of 12   | 0.216      | 0.143      | off        | 68 s       |
+-------------+--------+-------+------------+------------+------------+------------+------------+
| 1.5u/0.5u   | fast   | 2 mA  | 12 of 12   | 0.285      | 0.189      | 0.453      | 102 s      |
+-------------+--------+-------+------------+------------+------------+------------+------------+
| 0.15u/10u   | fast   | 4 mA  | 12 of 12   | 0.216      | 0.143      | off        | 62 s       |
+-------------+--------+-------+------------+------------+------------+------------+------------+
| 0.15u/10u   | fast   | 2 mA  | 12 of 12   | 0.285      | 0.189      | 0.453      | 103 s      |
+-------------+--------+-------+------------+------------+------------+------------+------------+
| 0.15u/10u   | typ    | 2 mA  | 12 of 12   | 0.331      | 0.221      | 0.411      | 85 s       |
+-------------+--------+-------+------------+------------+------------+------------+------------+
| 0.15u/10u   | slow   | 2 mA  | 12 of 12   | 0.395      | 0.266      | 0.436      | 190 s      |
+-------------+--------+-------+------------+------------+------------+------------+------------+

The two drivers give the same INL and DNL to within 1e-5 LSB, because the
bleed moves only the off gate's level. The rows inl and dnl run in the 2 mA
range, the deck's default, so the hold's first passes add about 40 CPU s a
sample there at fast, some 1400 CPU s over the 36 sweeps of a sign-off run
if the other corners cost the same. At slow a sample took 190 CPU s against
the 69 s recorded above for the deck without guards, and that difference
has not been taken apart (the machine ran other simulations at the time). A single
first pass for all 16 nibbles would save most of it, if VBN at the last ramp
point moves by well under 1 uV between nibbles.

That was run on 2026-12-23 on the nominal sweep in the 2 mA range, from
copies of the run decks of ``signoff sim signoff/copsteer.toml static
--corner CORNER --samples 0`` with each first pass writing VBN at its last
ramp point. VBN read the same to the 1 nV of the table at all 16 nibbles
at typ (0.364164855 V), slow (0.440702469 V) and fast (0.290103222 V),
because the binary cells draw no DC current from VBN. The deck now makes
one first pass at nibble 0 for all 16 sweeps. The clamp and hold limits are
still checked at every recorded point. Every figure of the measurement
(inl_lsb, dnl_lsb, lsb_ua, gate_split_v, hold_na and hold_shift_lsb) read
the same to all printed digits at every corner before and after, and the
iterations are given in the table below (``rusage all``, one thread).

======  ==================  ==================
Corner  Iterations before   Iterations after
======  ==================  ==================
typ     10682               7357
slow    27776               16332
fast    12186               8824
======  ==================  ==================

doc/notes/ci-time.rst gives the CPU time.

The full-scale bench lost its operating point at slow, 2 mA
-----------------------------------------------------------

benches/fullscale.sp used to run ``dc vcode 0 255 255`` from a cold start at
full reference current, and then a separate ``op`` at code 255 for the
margins. With the drivers' present bleeds, the first point at the slow
corner in the 2 mA range failed gmin stepping and then source stepping, and
the transient operating point that ngspice falls back to did not finish: the
CI run of a25aa30 stopped that run after 30 minutes, which also left
full_scale without a value there and made the faults fault_model_circuit and
fault_range_mirror unable to judge anything.

The bench now follows the static sweep's order. One ``.dc`` sweep of vstep
starts cold at 1% of the reference current, restores it in four steps of a
factor of 3.16, records code 0 at full current, turns the four binary cells
and then the 15 unary cells on one a step, and records code 255 at its last
point. The transient operating point is off (``optran 0 1 1 0 0 0``), so a
point that cannot be found fails the run instead of hanging it. The margins
are read from the PSP operating point saved at the sweep's last point, so
no second cold solve is needed. A run by
``signoff sim signoff/copsteer.toml fullscale --corner slow --at hi=0``
finished in 15 s (0.419 % full-scale error, which the cold sweep never
reached), and at typical in the 4 mA range in 15 s with 0.354 %. The other
corners were first run in the sign-off run given in the datasheet.

The trim amplifier restarted the current ramp
---------------------------------------------

With the integrating trim amplifier of the bias
(doc/notes/bias-regulation-gain.rst), the static sweep's step from 10 % to
31.6 % of the reference current, ramp point 3, fell back to a cold restart
in every sweep of 9 of the 12 slow samples and of typ sample 4 in the CI run
of 088149e. The witness then read 0 from point 3 on, and inl and dnl had no
value for those samples. Every recorded point after the restart followed
from its neighbour: each sweep took exactly two gmin steppings, the cold
start and the restart. A copy of slow sample 1 with itl2 raised to 400 or
2000 still restarted, and one with eight ramp steps of a factor of 1.78
restarted at nearly every ramp point.

A ramp point is only the way to the first recorded point, and the sweep
already starts it cold, so a cold start at any ramp point is as good. The
witness is now set at every ramp point and left free from the first recorded
point on, so a restart at a recorded point still fails the sweep. Copies of
the two runs with that change gave INL and DNL of 0.306 and 0.168 LSB (typ
sample 4) and 0.330 and 0.136 LSB (slow sample 1), with no recorded point
restarted.

The full-scale bench could not follow the planted faults
--------------------------------------------------------

With the trim amplifier, the full-scale bench ran with KLU, itl2 at 2000
and node sets at the typical bias levels. In the CI run of 088149e the
planted faults fault_range_mirror and fault_model_circuit found no
operating point in four of their twelve runs (slow in both ranges, fast at
4 mA), where the cold first point failed gmin stepping, and Newton ground
for up to 14 minutes through the points it did reach. A run without a
figure leaves the row in error rather than failed, so neither fault was
counted as caught, though the runs that did finish read 10.3 % and 12.1 %
against the 3 % limit. The product's own typ, 2 mA run took 244 s there.

The bench now solves as the static sweep does: Sparse 1.3, itl2 at 100 and
no node set. Copies of the four failed fault runs all converged in 17 to
47 CPU s, reading 10.1 % (fault_range_mirror, slow, 2 mA), 18.9 % and
5.8 % (fault_model_circuit, slow and fast, 4 mA) and 0.48 % (the same at
slow, 2 mA, where the slipped termination carries no current of note).
``signoff sim signoff/copsteer.toml fullscale`` read the product the same
as that CI run to within 0.0002 % of full scale and 1e-4 mV of MIDA - MIDT
at typ, slow and fast, in 15 s a run.
