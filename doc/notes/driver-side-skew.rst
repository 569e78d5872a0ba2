.. ------------------------------------------------------------------------------
.. driver-side-skew.rst  P side of the driver late, an even-order spur
.. ------------------------------------------------------------------------------

P side of the driver late: the second harmonic of the 21-in-64 tone
===================================================================

At 2 mA the 21-in-64 tone's largest excess bin was bin 22, the image of the
second harmonic, at -65.28 dBc (typ) and -65.34 dBc (fast), from
``signoff sim signoff/copsteer.toml tone_fu3 --corner CORNER --at hi=0`` in
the CI run of the design before this change. An even-order term in a
differential output needs an error that keeps its sign when the step changes
its sign.

Cause
-----

A least-squares fit of the excess error, period by period, against the step
D, its size \|D\| and their products with the code found a term in \|D\|
within the 250 ps before each current step: -0.073 LSB period for a
full-scale step at 2 mA and -0.048 at 4 mA (typ), and nothing else of that
order. A scratch deck of the whole core with one unary cell toggling and
the others parked, run at typ and 2 mA, gave the same term, -0.0068 LSB
period a unary step. It was unchanged with ideal 25 ohm loads in place of
the rppd terminations, and it vanished (0.0000) when the toggling cell's two
switch gates were driven by one recorded gate waveform, mirrored between the
two sides. The drivers' two sides therefore differed.

They did: GP ran 5.5 ps (typ), 8.6 ps (slow) and 4.2 ps (fast) behind GN on
both its edges, in a scratch deck of one driver with an ideal tail. The second
inverter, which makes DP, took its input from DN. When the latch opens, Y
charges from DN (or discharges into it), and that kick reached DP through the
second inverter, so X always moved later than Y. Since the rising gate is
fast and the falling gate slow (the gentle handover), the current crosses
where the rising gate crosses, so a late P side delays the N-to-P step and
not the P-to-N one: the two directions crossed 2.8 ps (typ), 4.2 ps (slow)
and 1.1 ps (fast) apart.

Fix
---

A third inverter, MI0P/MI0N of the same size as the first, makes DB from D,
and the second inverter now takes DB, so no node that the latch loads drives
another. In the same scratch deck the side skew fell to 0.13 ps (typ),
0.05 ps (slow) and 0.02 ps (fast), and the difference between the two
directions to 0.02 ps or less. ``signoff sim benches/crossings.toml
driver_switch --corner typ``, which now prints crossing_skew_ps (the gate
crossing's delay in one direction less the other), read 2.32 ps before and
0.27 ps after. D carries about 8 fF instead of 4 fF. ``signoff sim benches/latch.toml
latch_window --corner typ`` gives a setup time of 56 ps and a hold time of
-57 ps, against 68 ps and -40 ps before, so the window is narrower and lies
well inside the half period that the logic leaves.

With the fix alone, the tone bench at typ, 2 mA, read -67.16 dBc with bin 22
below -86 dBc; the largest bin is then bin 1, the image of the third
harmonic. That bin comes from the falling gate's slow low level and is the
subject of doc/notes/driver-low-level.rst, section 8.

Whole DAC
---------

The CI run of 2026-12-23 (commit 42a14c9, ``bash .ci/run`` on a clean clone)
reads the 21-in-64 excess spur below, in dBc, with the run before the fix
(2026-12-22, commit 78fec8e) beside it. Read from the CI run's folders,
bin 22 lies at -84.1 dBc (typ, 4 mA) to -97.5 dBc (slow, 2 mA) in the six
runs, and bin 1 leads in each.

===========  ====================  ====================
Corner       2 mA, before / after  4 mA, before / after
===========  ====================  ====================
typ          -65.3 / -67.2         -71.1 / -70.2
slow         -69.7 / -70.6         -72.8 / -72.1
fast         -65.3 / -66.5         -69.8 / -69.7
===========  ====================  ====================

At 4 mA the second harmonic had partly offset the third's image at typ, so
removing it left bin 1 at -70.2 dBc against -71.1 dBc for the largest bin
before. The row excess_spur_fu3 stays open (signoff/pending).
