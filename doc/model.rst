.. ------------------------------------------------------------------------------
.. model.rst  error model of the copsteer cells
.. ------------------------------------------------------------------------------

===========================
copsteer error model
===========================

1 Model
=======

The error model in ``model/`` predicts the output of the copsteer DAC from its
codes with numpy and scipy. It applies the low-complexity dynamic-error model
of K. O. Andersson, "Studies on Performance Limitations in CMOS DACs",
Linköping Studies in Science and Technology, Thesis No. 976, 2002,
section 3.4.2, to each output side (OUTP and OUTN):

.. math::

   Y(n) = Y(n-1) + \left[Y_X(n) - Y(n-1)\right]\left[1 - e_{rel}(X(n), X(n-1))\right]

which is the thesis's equation (3.63). Y is the drop across the side's
termination, X the code and Y_X the settled drop for that code. The
differential output v(OUTN) - v(OUTP) is Y on OUTP less Y on OUTN.

The settled drop carries the finite output resistance of the cells, as in the
thesis's (3.41):

.. math::

   Y_X = \frac{R_L \sum_{j \in X} I_j}{1 + R_L \sum_{j \in X} W_j / R_{unit,j}}

where W_j is the number of units of cell j and I_j its current. Each unit
carries I_unit (1 + delta), with delta drawn with sigma_u from the fixed seed
``MISMATCH_SEED_MODEL`` (20261222), so the mismatch set is the same in every
run and both ranges.

The relative step error table e_rel holds every pair of codes. It is computed
from a state-space model of the cells after the thesis's section 3.4.1
(``model/statespace.py``), with the cascoded source and saturated switch of
this design in place of the thesis's resistive switch. Each cell on a side has
a state at its tail T and at the node M between source and cascode, and the
side has its output node, loaded by R_L and C_out. Every cell sits on exactly
one side, so its settled state after sample n-1 is its initial state at
sample n, as in the thesis's algorithm.

Inside each period every cell's share of the step starts at that cell's own
switching instant (its skew) and rises through the output pole
tau = C_out R_L / (1 + R_L G_X). The model gives this waveform on the tone
bench's grid (``measure.schedule.GRID_POINTS`` points per period from each
update edge), so the same ``measure.spectrum.sfdr_dbc`` and
``measure.spectrum.excess_spur_dbc`` measure model and transistors. Records
of 4096 samples use one value per period, the mean of that period's
waveform, so a skew counts by the area of its glitch and the hold's sinc
droop is left out of tone and spurs alike.

DEM follows the logic bit for bit (``model/prdem.py``). Every node of the
partial-randomization tree of ``rtl/copsteer_prdem.sv`` is randomized, the
top node of capacity 15, the two capacity-7 nodes and the four capacity-3
nodes. A node of capacity 2k + 1 that receives v ones lights its single cell
when its threshold word is below round(2^m v / (2k + 1)), and its direction
bit gives the larger part of the rest to the upper half when set. A full node
always lights its single cell and an empty one never does. The fields of the
36-bit random word rnd are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Node
     - Threshold word
     - Direction
     - Largest error of the chance
   * - top, capacity 15
     - rnd[4:0], m = 5
     - rnd[5]
     - 0.47/32 = 0.015
   * - capacity 7 over cells 0 to 6
     - rnd[9:6], m = 4
     - rnd[10]
     - 0.43/16 = 0.027
   * - capacity 7 over cells 8 to 14
     - rnd[14:11], m = 4
     - rnd[15]
     - 0.43/16 = 0.027
   * - capacity 3 over cells 4q to 4q + 2 (q = 0 to 3)
     - rnd[19+5q:16+5q], m = 4
     - rnd[20+5q]
     - 0.33/16 = 0.021

Every threshold table is symmetric (T(2k + 1 - v) = 2^m - T(v)), so the
chances of v and 2k + 1 - v add to one exactly. Averaged over all random
words, each of the 15 cells is lit within 0.021 of n/15 for every n, the
largest error being that of the capacity-3 single cells (1, 5, 9 and 13).
The tree first split its capacity-3 nodes without randomization, lighting
the single cell for an odd load and the outer cells for a load of two or
more, so their use was not linear in n (at n = 1 cell 1 was lit 0.205 of
the time and cell 0 never). With the model's mismatch seed 7 this left a
static third harmonic, and the worst SFDR at slow with DEM on fell to
59.57 dBc against 65.75 dBc with DEM off. A design must hold for any
mismatch draw, so every level is now randomized.

The random word is bits 35 to 0 of a 37-bit Fibonacci LFSR
(x^37 + x^5 + x^4 + x^3 + x^2 + x + 1, seed 0x05EEDACE1 loaded at reset).
The polynomial is primitive, so the period is 2^37 - 1. Each clock advances
the LFSR by 36 shifts in one XOR network, so no bit of rnd is a shifted copy
of a bit of the last word, and since 36 is prime to 2^37 - 1 the clocked
sequence keeps the full period. ``tests/test_model.py`` checks the period
from the order of the clock's matrix over GF(2) and computes the cells'
averages exactly. ``tests/test_logic.py`` compares the model's table with the
one that the PRDEM testbench dumps from the RTL over every count and every
word and direction of every node (16 x 65536 inputs, one 5-bit field tied
across the nodes of a level through fixed XOR masks), and the first 4096 LFSR
states with those of the logic testbench.

Thermal noise is added as seeded Gaussian samples (``NOISE_SEED_MODEL``) with
the density of the differential output from a .noise run over 1 to 125 MHz.
ngspice has no periodic noise analysis, so this noise is an estimate of the
switched circuit's noise.

2 Parameters
============

The model bench (``python3 -m model.bench``, bench ``model`` of
``signoff/copsteer.toml``) makes its own block runs at the corner it is called
at, from ``benches/model/cells.sp`` and ``benches/model/skew.sp``, with the
extracted array and the schematics of the other cells:

- ``cells.sp`` holds bias, array, drivers, switches, terminations and loads at
  code 129. Its operating point gives I_unit, R_L and the small-signal
  parameters of one unit and of the on switches. An AC current injected at
  each tail, at M of one unit and at each output gives C at T, C at M and
  C_out as Im(Y) / omega at 100 MHz, wiring and cparasitic loads included. Its
  .noise run gives the noise density, and a lone termination with 1 mA checks
  that rppd makes noise (the ratio to 4kTR is printed and must lie between
  0.5 and 2).
- ``skew.sp`` switches the unary cell and the four binary cells through the
  clock buffer, latches and switches, and each cell's switching instant is the
  mean of its two drains' half-current crossings after the clock's falling
  edge.
- sigma_u comes from the source transistor's gm/Id in ``cells.sp`` and the
  kit's Pelgrom terms in ``sg13g2_moslv_mismatch.lib``.

The parameters per corner are given in the table below, from the model
bench's block runs at typ, slow and fast in the CI run of 2026-12-22 from
16:22 to 16:48 UTC (``bash .ci/run``, folders spec/model/typ, slow and fast
of build/signoff/copsteer). All are from the extracted array with the other
cells as schematics, and with the switches' dummy gate load.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typ, 4 mA
     - typ, 2 mA
     - slow, 4 mA
     - slow, 2 mA
     - fast, 4 mA
     - fast, 2 mA
   * - I_unit (uA)
     - 15.72
     - 7.89
     - 15.67
     - 7.85
     - 15.79
     - 7.95
   * - R_L, OUTP (ohm)
     - 25.00
     - 25.00
     - 27.15
     - 27.15
     - 22.88
     - 22.88
   * - R_unit behind a 1-unit switch (Mohm)
     - 109
     - 175
     - 119
     - 192
     - 81
     - 150
   * - C_out, OUTP (pF)
     - 1.619
     - 1.615
     - 1.725
     - 1.719
     - 1.516
     - 1.512
   * - C at T, 1-unit cell (fF)
     - 28.3
     - 27.3
     - 28.8
     - 27.9
     - 28.0
     - 26.9
   * - C at T, unary cell (fF)
     - 286
     - 296
     - 274
     - 292
     - 298
     - 299
   * - C at M, one unit (fF)
     - 22.6
     - 19.0
     - 24.2
     - 21.0
     - 22.9
     - 18.6
   * - sigma_u (%)
     - 1.17
     - 1.53
     - 1.40
     - 1.83
     - 1.00
     - 1.30
   * - unary cell switching instant (ps)
     - 346
     - 346
     - 448
     - 445
     - 275
     - 279
   * - spread of all switching instants (ps)
     - 4.38
     - 7.51
     - 5.09
     - 8.62
     - 3.40
     - 7.53
   * - noise density, differential (nV/sqrt(Hz))
     - 1.06
     - 1.01
     - 1.01
     - 0.95
     - 1.07
     - 1.03
   * - rppd .noise against 4kTR
     - 1.000
     - 1.000
     - 1.001
     - 1.001
     - 1.000
     - 1.000

3 Results
=========

The agreement row compares the model's 5-in-64 tone (DEM off, no mismatch and
no noise, as on the tone bench) with the transistor tone that the model bench
runs itself from ``benches/tone.sp`` at typ. Both are measured by
``measure.spectrum.sfdr_dbc`` on the same grid. The results are given in the
table below, from the CI run named in section 2.

.. list-table::
   :header-rows: 1

   * - Range
     - Model SFDR
     - Transistor SFDR
     - agreement_db (limit 3 dB)
     - Model excess spur
     - Transistor excess spur
     - excess_agreement_db
   * - 4 mA
     - 54.916 dBc
     - 54.943 dBc
     - 0.027 dB, met
     - -83.9 dBc
     - -80.7 dBc
     - 3.2 dB
   * - 2 mA
     - 54.917 dBc
     - 54.930 dBc
     - 0.014 dB, met
     - -79.3 dBc
     - -74.6 dBc
     - 4.8 dB

Both SFDR figures sit on the ideal 8-bit converter's 54.92 dBc for these codes,
so the agreement row shows only that neither adds a spur above that floor. The
excess spur (the output less the fitted ideal hold) is the closer comparison.
The model reads it 3.2 dB (4 mA) and 4.8 dB (2 mA) lower than the
transistors, and no row bounds that difference.

The stretch rows use coherent full-scale tones of 4096 samples with odd prime
cycle counts up to 1365 (fu/3). The number 2 is left out because it shares a
factor with 4096. The worst figures over both ranges are given in the table
below, from ``signoff sim signoff/copsteer.toml model --corner CORNER`` with
every level of the DEM tree randomized (2026-12-22).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
     - Status
   * - sfdr_dem_dbc, DEM on, fixed-seed mismatch
     - 66.12 dBc (4 mA)
     - 65.73 dBc (4 mA)
     - 66.31 dBc (2 mA)
     - 58 dBc
     - met
   * - sndr_db, DEM on and off
     - 49.12 dB (2 mA)
     - 48.82 dB (2 mA)
     - 49.31 dB (2 mA)
     - 47 dB
     - met
   * - sfdr_dem_off_dbc, DEM off, same mismatch draw
     - 66.21 dBc (4 mA)
     - 64.79 dBc (2 mA)
     - 66.39 dBc (2 mA)
     - none
     - printed
   * - dem_gain_db, sfdr_dem_dbc less sfdr_dem_off_dbc
     - -0.091 dB
     - +0.942 dB
     - -0.087 dB
     - 0 dB (model_dem_gain)
     - met at slow only

At typ and fast the worst spur with DEM off is a spur of the 8-bit code
itself, which the model's mismatch does not raise, and DEM's spread mismatch
error adds 0.09 dB to it. At slow it is a mismatch harmonic that DEM
removes. With eight other mismatch draws at slow the worst DEM-on figure is
64.88 dBc. ``doc/notes/dem-gain.rst`` gives the spurs, the attempts at the
row and those draws.

4 Cell skew
===========

The unary cells' switches are 16 times larger than the 1-unit cell's, and
every driver carries the load of a 16-unit switch, the smaller switches
making up the difference with dummy gate fingers. The spur that the remaining
skew adds is the largest bin (DC and tone bin left out) of the model with its
measured skews less the model with every cell at the mean instant, with no
mismatch and no noise. The figures are given in the table below, from the
same run.

.. list-table::
   :header-rows: 1

   * - Skews from
     - 5-in-64 tone, 4 mA
     - 5-in-64 tone, 2 mA
     - worst 4096-sample tone, 4 mA
     - worst 4096-sample tone, 2 mA
   * - typ block run
     - -83.9 dBc
     - -79.3 dBc
     - -72.5 dBc
     - -68.1 dBc
   * - slow block run
     - -84.6 dBc
     - -81.3 dBc
     - -68.9 dBc
     - -65.1 dBc
   * - fast block run
     - -95.9 dBc
     - -98.3 dBc
     - -82.0 dBc
     - -85.9 dBc

A quarter of the -62 dBc circuit spur budget is about -74 dBc. On the
5-in-64 tone the skew stays below it at every corner. Over the 4096-sample
sweep it exceeds it at typ and slow in both ranges, where the spread of the
switching instants is 4.4 to 8.6 ps. Note that skew.sp measures each instant
at the drains' half-current crossing, so this spread is not the cell_skew_ps
of the settle bench, which compares gate crossings.

5 Commands and run time
=======================

``make model RANGE=lo FIN=30e6 DEM=on`` runs the block runs at typ and prints
SFDR and SNDR of one 4096-sample tone, with the odd prime cycle count nearest
FIN x 4096 / 250 MHz (case_cycles, case_frequency_mhz).

A run without hi takes the block runs of both ranges and the 4096-sample
sweep. In the CI run it took 130, 135 and 106 CPU seconds at typ, slow and
fast (cpu_s). A run at typ with hi adds the transistor tone of that range and
leaves out the sweep. Those runs took 609 CPU seconds (2 mA) and 565 (4 mA).
