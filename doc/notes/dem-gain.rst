DEM gain of the model sweep
===========================

Row model_dem_gain asks that the model's worst SFDR over the 4096-sample
sweep with DEM on is no lower than with DEM off, under the same mismatch
draw, over both ranges (dem_gain_db at least 0 dB). Every node of the PRDEM
tree is now randomized, the capacity-3 nodes included, from 36 new LFSR bits
a clock. The row is met at slow (+0.942 dB) and missed at typ (-0.091 dB)
and fast (-0.087 dB), each from
``signoff sim signoff/copsteer.toml model --corner CORNER`` (typ and fast
with ``--out``, so that the runs keep separate folders).

Cause
-----

At typ and fast, DEM off's worst spur is a spur of the 8-bit code, not a
mismatch spur. At typ it is bin 29 of the 1319-cycle tone (4 mA) at
-66.21 dBc, and at fast bin 375 of the 1237-cycle tone (2 mA) at -66.39 dBc.
The model gives the same figures within 0.01 dB with its mismatch turned
off. With DEM on the mismatch error is spread over every bin as noise, and
in those bins it adds 0.09 dB (typ, -66.12 dBc) and 0.09 dB (fast,
-66.31 dBc). A DEM that randomizes cannot lower a spur of the code itself,
and any noise it adds raises such a spur on average. At slow the worst spur
with DEM off is the fourth harmonic of the 1109-cycle tone (2 mA,
-64.79 dBc), a mismatch spur, and the worst with DEM on is -65.73 dBc
(4 mA, 1319 cycles).

Attempts
--------

The attempt on the present tree is listed in the table below with
dem_gain_db at each corner, from the three runs above.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - typ
     - slow
     - fast
   * - 1
     - every level randomized, capacity-3 nodes with chance v/3 from four
       bits and one direction bit, 37-bit LFSR advanced 36 shifts a clock
       (the design)
     - -0.091 dB
     - +0.942 dB
     - -0.087 dB

The row stays unmet at typ (-0.091 dB) and fast (-0.087 dB). The spur that
sets it is one of the code, which no randomizing DEM can remove, so no
further attempt was made on this tree.

The attempts on the earlier tree, whose capacity-3 nodes split by the
parity of their load, are kept in the table below. The second and third
changed only the model and were evaluated with ``model.bench.sweep`` on the
parameters of each corner's own block runs (``model_parameters.json``).
Attempt 3 of that table drew the bits of each capacity-3 node from the
other half's capacity-7 node, so they were not independent of the tree's
other choices.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - typ
     - slow
     - fast
   * - 1
     - threshold rule, 16-bit LFSR stepped once a clock
     - -0.242 dB
     - +0.597 dB
     - -0.201 dB
   * - 2
     - LFSR advanced 16 steps a clock, so that no word shares shifted bits
       with the last
     - -0.244 dB
     - +0.795 dB
     - -0.170 dB
   * - 3
     - capacity-3 nodes randomized too (chance v/3 from four bits, one
       direction bit), from the bits of the other half's capacity-7 node
     - -0.50 dB
     - +0.45 dB
     - -0.37 dB

Other mismatch draws
--------------------

The model was also run with eight other mismatch seeds (0 to 7) at slow,
on the slow run's parameters with ``model.bench.sweep``. The earlier tree
split each capacity-3 node by the parity of its load, lighting the single
cell for an odd load and the two outer cells for a load of two or more, so
their average use was not n/15. With seed 7 this left a static third
harmonic, and the worst SFDR over both ranges was 59.57 dBc with DEM on
(2 mA, third harmonic of the 1361-cycle tone) against 65.75 dBc with DEM
off, and at fast, 2 mA, 63.47 dBc against 66.32 dBc. The present tree
gives 65.59 dBc with DEM on for seed 7 at slow. Its DEM-off figure there
(65.75 dBc, 4 mA, 1319 cycles) is within 0.1 dB of the same tone without
mismatch, so seed 7 loses 0.16 dB to a spur of the code, as typ and fast
do under the model's own draw. Over the eight seeds the worst DEM-on figure
at slow is 64.88 dBc (seed 5, 2 mA, 1237 cycles), against 57.95 dBc with
DEM off for that seed and 57.87 dBc for the worst seed with DEM off
(seed 0).

The figures of the eight seeds at slow, worst over both ranges, are listed
in the table below. The columns before the last are those of the earlier
tree with its 16-bit LFSR, on the parameters of the earlier slow run, which
give the same DEM-off figures.

.. list-table::
   :header-rows: 1

   * - Seed
     - DEM off
     - DEM on, chance of one half
     - DEM on, threshold rule
     - DEM on, earlier tree, attempt 3
     - DEM on, every level randomized (the design)
   * - 0
     - 57.87 dBc
     - 65.33 dBc
     - 65.44 dBc
     - 65.73 dBc
     - 65.31 dBc
   * - 1
     - 62.94 dBc
     - 65.92 dBc
     - 65.75 dBc
     - 65.91 dBc
     - 65.81 dBc
   * - 2
     - 63.42 dBc
     - 65.75 dBc
     - 65.81 dBc
     - 65.77 dBc
     - 65.62 dBc
   * - 3
     - 65.25 dBc
     - 65.39 dBc
     - 65.38 dBc
     - 65.35 dBc
     - 65.66 dBc
   * - 4
     - 63.93 dBc
     - 65.18 dBc
     - 65.51 dBc
     - 65.86 dBc
     - 65.50 dBc
   * - 5
     - 57.95 dBc
     - 65.64 dBc
     - 65.43 dBc
     - 65.50 dBc
     - 64.88 dBc
   * - 6
     - 60.68 dBc
     - 65.36 dBc
     - 65.10 dBc
     - 64.95 dBc
     - 65.38 dBc
   * - 7
     - 65.75 dBc
     - 63.24 dBc
     - 59.57 dBc
     - 65.33 dBc
     - 65.59 dBc

Later run
---------

The CI run of 2026-12-23 (commit 42a14c9, whose drivers' second inverter has
its own input inverter, doc/notes/driver-side-skew.rst) re-derives the
model's parameters from its own block runs and reads dem_gain_db of -0.109 dB
(typ), +0.653 dB (slow) and -0.095 dB (fast). The worst spur with DEM off at
typ and fast is again one of the 8-bit code, so the row stays open with no
further attempt.

Model with its in-period transient
----------------------------------

The model of doc/model.rst, section 1, adds the cells' tail and cascode
transients, delays that follow each cell's hold, and the switches'
feedthrough (doc/notes/model-step-timing.rst). With DEM off the worst tone
is now at 2 mA near fu/3 (1319 cycles), where the third harmonic's image
(bin 139) reads -63.6 dBc at typ without noise. The mismatch draw's own third
harmonic (-70.6 dBc alone), the state-space term's (-73.0 dBc alone) and the
unary cells' hold-dependent delays (-79.9 dBc alone) add there within 60
degrees of each other. DEM moves other cells at every sample and spreads
that error, and dem_gain_db reads +2.44 dB (typ), +2.46 dB (slow) and
+2.34 dB (fast) in ``signoff sim signoff/copsteer.toml model --corner CORNER
-j 1`` of 2026-12-23, so the row is met at every corner. In the 4 mA range
alone DEM still loses 0.09 to 0.12 dB to the 8-bit code's own spur.
