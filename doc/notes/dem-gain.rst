DEM gain of the model sweep
===========================

Row model_dem_gain asks that the model's worst SFDR over the 4096-sample
sweep with DEM on is no lower than with DEM off, under the same mismatch
draw, over both ranges (dem_gain_db at least 0 dB). The tree now lights the
single cell of each randomized node with chance v/(2k + 1), which raised the
worst DEM-on figure at slow from 62.27 dBc (chance of one half) to 65.39 dBc
under the model's mismatch draw. The row is met at slow
(+0.597 dB) and missed at typ (-0.242 dB) and fast (-0.201 dB), each from
``signoff sim signoff/copsteer.toml model --corner CORNER``.

Cause
-----

At typ and fast, DEM off's worst spur is not a mismatch spur. It is bin 375
of the 1237-cycle tone (75.5 MHz, 2 mA) at -66.22 dBc (typ) and -66.39 dBc
(fast), and the model gives the same figures with its mismatch turned off.
The ideal 8-bit code of that tone has -67.40 dBc in the same bin, and the
cells' dynamic error lifts it by about 1 dB. With DEM on, the mismatch error
is spread over every bin as noise, and in that bin it adds 0.25 dB (typ) and
0.20 dB (fast). A DEM that randomizes cannot lower a spur of the code
itself, and any noise it adds raises such a spur on average. At slow
the worst spur with DEM off is the fourth harmonic of the 1109-cycle tone
(2 mA, -64.79 dBc), a mismatch spur, which DEM moves to -86.8 dBc.

Attempts
--------

Each attempt is listed in the table below with dem_gain_db at each corner.
The second and third changed only the model and were evaluated with
``model.bench.sweep`` on the parameters of each corner's own block runs
(``model_parameters.json`` of the run above). Neither was kept, so the logic
and the model hold the first.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - typ
     - slow
     - fast
   * - 1
     - threshold rule, LFSR stepped once a clock (the design)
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

The row stays unmet at typ and fast. The best figures are those of the
design at typ (-0.242 dB) and of attempt 2 at fast (-0.170 dB, the design
-0.201 dB).

Other mismatch draws
--------------------

The same model with eight other mismatch seeds (0 to 7) shows what the fixed
split of the capacity-3 nodes costs. Inside such a node the single cell is lit
for an odd load and the two outer cells for a load of two or more, so their
average use is not n/15, and with seed 7 this pattern leaves a static third
harmonic. At slow the worst SFDR over both ranges is 59.57 dBc with DEM on
(2 mA, third harmonic of the 1361-cycle tone) against 65.75 dBc with DEM off,
and at fast, 2 mA, 63.47 dBc against 66.32 dBc. With
the capacity-3 nodes randomized as in attempt 3, seed 7 gives 65.33 dBc with
DEM on at slow, and over the eight seeds the worst DEM-on figure at slow rises
from 59.57 to 64.95 dBc. The chance of one half gave 63.24 dBc for seed 7
at slow, so for that draw the threshold rule alone is 3.7 dB worse, while for
the model's own draw it is 3.1 dB better. The plan keeps the capacity-3 nodes
fixed, so the design does too.

The figures of the eight seeds at slow, worst over both ranges, are listed
in the table below (model.bench.sweep on the slow run's parameters).

.. list-table::
   :header-rows: 1

   * - Seed
     - DEM off
     - DEM on, chance of one half
     - DEM on, threshold rule
     - DEM on, capacity-3 nodes randomized too
   * - 0
     - 57.87 dBc
     - 65.33 dBc
     - 65.44 dBc
     - 65.73 dBc
   * - 1
     - 62.94 dBc
     - 65.92 dBc
     - 65.75 dBc
     - 65.91 dBc
   * - 2
     - 63.42 dBc
     - 65.75 dBc
     - 65.81 dBc
     - 65.77 dBc
   * - 3
     - 65.25 dBc
     - 65.39 dBc
     - 65.38 dBc
     - 65.35 dBc
   * - 4
     - 63.93 dBc
     - 65.18 dBc
     - 65.51 dBc
     - 65.86 dBc
   * - 5
     - 57.95 dBc
     - 65.64 dBc
     - 65.43 dBc
     - 65.50 dBc
   * - 6
     - 60.68 dBc
     - 65.36 dBc
     - 65.10 dBc
     - 64.95 dBc
   * - 7
     - 65.75 dBc
     - 63.24 dBc
     - 59.57 dBc
     - 65.33 dBc
