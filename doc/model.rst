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
sample n, as in the thesis's algorithm. e_rel is taken T - d-bar after the
cells' mean delay d-bar, where it is at most 3.1e-8 (fast, 2 mA), so the
recursion carries almost nothing from one period to the next and the
transient inside the period is what the state space adds.

The recursion sets each side's level at the period's end. Inside the period
the model follows the same state space, with each cell switching at its own
instant and the switches' gates feeding charge to the outputs. On side s,
with t counted from the update edge (0 <= t < T), the drop is

.. math::

   Y_s(t) = Y_s(n-1) + \sum_j a_{s,j}\, g_s(t - d_j)
            - \sum_j \sigma_{s,j}\, q_{s,j} R_{X,s}\, k_s(t - d_j)
            + c_s(t - \bar d) + \rho_s \frac{g_s(t - \bar d)}{g_s(T - \bar d)}

with the output pole of the side at code X(n)

.. math::

   g_s(t) = 1 - e^{-t/\tau_s}, \qquad k_s(t) = \frac{e^{-t/\tau_s}}{\tau_s}, \qquad
   \tau_s = C_{out} R_{X,s}, \qquad R_{X,s} = \frac{R_L}{1 + R_L G_X}

where g_s and k_s are zero before t = 0. The terms are listed in the table
below.

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
   * - a_{s,j}
     - cell j's share of the step, +I_j R_{X,s} on the side it joins,
       -I_j R_{X,s} on the side it leaves, 0 if it stays
   * - d_j
     - the cell's equal-area delay (section 2) for the direction of its step
       and for h, the periods since its own last step, linear in h between
       the holds 1, 2, 3 and 8 and held beyond 8
   * - sigma_{s,j} q_{s,j}
     - the charge that the switch's gates feed to side s, against the step:
       sigma = +1 and q_on on the side the cell joins, sigma = -1 and q_off
       on the side it leaves. It leaves the area q R_{X,s} on the drop.
   * - c_s
     - the state space's transient less the single pole of the same step,
       started at the mean delay d-bar
   * - rho_s
     - what the other terms leave of Y(n) - Y(n-1) at T, mostly the change of
       R_X under the cells that stay

The state-space term is

.. math::

   c_s(t) = -c^T e^{A t} (x_0 - x_f) - (Y_{s,0} - Y_{s,f}) \left[1 - g_s(t)\right],
   \qquad t \ge 0

where A = C^-1 G is the side's matrix at X(n), x_f its settled state there,
x_0 the output's and each cell's settled state at X(n-1) on whichever side
the cell then served, and c^T picks the output node. The minus sign turns
v = V_out - VDD into the drop. The system is linear in each cell's step, and
its output pole is that of g_s, so a cell that switches d_j - d-bar early or
late moves its own share through that pole, which the second term carries.
The tail and cascode transients that c_s adds start at d-bar, since the
cells' delays lie within 6 ps of each other while the other time constants
of A lie between 60 and 220 ps (typ, both ranges).

On the record's grid each value is the mean of Y over its interval, from the
terms' integrals in closed form. For the state space

.. math::

   \int_0^t c^T e^{A u} (x_0 - x_f)\, du = c^T A^{-1} \left(e^{A t} - I\right) (x_0 - x_f)

so the period's mean is A^-1 (e^(A (T - d-bar)) - I) / T applied to
x_0 - x_f, with the output held at its initial level up to d-bar. These
integrals are tabulated for each side at every pair of code and previous
code and at every grid edge, so a record costs table look-ups. The
transistor tones that the model is compared with are read the same way
(``measure.spectrum.interval_means``), so both records hold the mean of the
continuous waveform over each interval. Point samples fold the edges' content
above the grid's Nyquist frequency (8 GHz) into the low bins. On the model's
own tones, with the parameters of the CI run R1, they move the largest
bin of the excess error, bin 1 of the 21-in-64 tone at 2 mA, from -68.6 dBc
to -63.0 dBc. Records of 4096 samples use one value per period, the
period's mean, so a skew counts by the area of its glitch and the hold's sinc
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
switched circuit's noise. The model takes the density at code 129 (section 2)
and adds it at every code, so its SNDR leaves out the rise of the bias's
shared noise toward both ends of the code range (datasheet section 4.5).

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
- ``skew.sp`` steps the unary cell and the four binary cells through the
  clock buffer, latches and switches, with both outputs held at the
  mid-scale level of a 25 ohm termination, so that a cell's tail returns to
  the same voltage on either side and the state space alone carries the
  tail's charge. ``model.blocks.cell_timing`` reads its table. A cell's delay
  is the instant of the ideal step that has the area of the switch's channel
  current (the device's ids, which leaves out the charge at its terminals)
  over the step's 4 ns window from a to b,

  .. math::

     d = \frac{I_b\, b - I_a\, a - \int_a^b i_{ds}\, dt}{I_b - I_a}

  taken on both switches of the cell, averaged, and counted from the clock's
  falling edge. A switch's falling gate lands slowly, so a gate that fell a
  period ago starts its next rise nearer the threshold and the cell switches
  earlier. The bench therefore steps each direction after holds of 1, 2, 3
  and 8 periods. The feedthrough charge is the integral of each drain's own
  current less its channel current over the window, on the side the cell
  joins (q_on) and on the side it leaves (q_off), averaged over the eight
  steps. The half-current crossings that the bench read before left both the
  hold and the shape of the step out, so they put a gap of 1.1 to 3.8 ps
  between the two directions that the transistor tones do not show
  (doc/notes/model-step-timing.rst).
- sigma_u comes from the source transistor's gm/Id in ``cells.sp`` and the
  kit's Pelgrom terms in ``sg13g2_moslv_mismatch.lib``.

The parameters per corner are given in the table below, from the model
bench's block runs at typ, slow and fast in the CI run R5 of section 3
(folders spec/model/typ, slow and fast of build/signoff/copsteer). All are
from the extracted array with the other cells as schematics. The delays are counted
from the clock source's falling edge, so they include the clock buffer.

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
     - 15.63
     - 7.82
     - 15.60
     - 7.81
     - 15.59
     - 7.83
   * - R_L, OUTP (ohm)
     - 25.00
     - 25.00
     - 27.15
     - 27.15
     - 22.88
     - 22.87
   * - R_unit behind a 1-unit switch (Mohm)
     - 110
     - 174
     - 118
     - 194
     - 109
     - 172
   * - C_out, OUTP (pF)
     - 1.644
     - 1.640
     - 1.746
     - 1.740
     - 1.543
     - 1.540
   * - C at T, 1-unit cell (fF)
     - 28.4
     - 27.5
     - 28.6
     - 27.8
     - 28.3
     - 27.3
   * - C at T, unary cell (fF)
     - 293
     - 302
     - 277
     - 296
     - 306
     - 307
   * - C at M, one unit (fF)
     - 22.7
     - 19.3
     - 23.8
     - 20.6
     - 22.2
     - 18.6
   * - sigma_u (%)
     - 1.18
     - 1.54
     - 1.40
     - 1.84
     - 1.02
     - 1.32
   * - unary cell's delay, hold of 8 periods (ps)
     - 312.5
     - 296.3
     - 414.2
     - 395.4
     - 240.3
     - 226.9
   * - unary cell's delay, hold of 8 less hold of 1 (ps)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - spread of all delays, hold of 8 periods (ps)
     - 5.51
     - 3.47
     - 6.59
     - 4.47
     - 4.70
     - 3.09
   * - feedthrough of a full-scale step, a side (pV s)
     - 4.76
     - 4.02
     - 4.15
     - 3.45
     - 5.30
     - 4.51
   * - noise density, differential (nV/sqrt(Hz))
     - 1.06
     - 1.01
     - 1.00
     - 0.95
     - 1.08
     - 1.03
   * - rppd .noise against 4kTR
     - 1.000
     - 1.000
     - 1.001
     - 1.001
     - 1.000
     - 1.000

With the drivers' 70 uA bleeds (doc/notes/driver-low-level.rst) a falling
gate lands within the period, and the hold moves the unary cell's delay by
less than 0.001 ps at every corner. In R1, with the earlier bleeds, it moved
it by 0.29 ps to 1.75 ps.

The feedthrough is the sum over the 19 cells of the mean of q_on and q_off,
times R_L. It acts on both sides against the step, so most of it reads as a
common delay of the tone, and what it adds to the excess error comes from
the binary cells' larger charge per unit (doc/notes/model-step-timing.rst).

3 Results
=========

At typ with the range set, the model bench runs the transistor tones itself,
the 5-in-64 tone of ``benches/tone.sp`` and the 21-in-64 tone of
``benches/tone_fu3.sp``, DEM off, and the model's own tones on the same grid
with no mismatch and no noise, as on the tone benches. Row model_agreement
compares their SFDR on the 5-in-64 tone (``measure.spectrum.sfdr_dbc``,
point samples of the transistors' output as on the tone bench). Row
excess_agreement compares the spectra of the excess error, the output less
its fitted ideal hold (the remainder of
``measure.spectrum.fit_zero_order_hold``), bin by bin. Over the bins in which
the transistors' excess error lies within 10 dB of its own largest spur, the
largest difference in dB between model and transistors is
excess_agreement_5_db and excess_agreement_21_db for the two tones, and
excess_agreement_db is the worse of the two. Both records are interval means
for this comparison (section 1).

The results are given in the table below, from the model bench at typ in the
CI run R5 of the datasheet (``bash .ci/run`` in a clean clone of commit
c3b80b4, 2026-12-24). The model's figures come from
parameters of the extracted array's block runs, the transistors' from the
whole DAC with the extracted array.

.. list-table::
   :header-rows: 1

   * - Figure
     - 4 mA
     - 2 mA
   * - SFDR, 5-in-64, model and transistors
     - 54.945, 54.949 dBc
     - 54.946, 54.942 dBc
   * - agreement_db (model_agreement, limit 3 dB)
     - 0.004 dB, met
     - 0.004 dB, met
   * - excess spur, 5-in-64, model and transistors
     - -80.0, -80.4 dBc
     - -77.9, -79.7 dBc
   * - excess spur, 21-in-64, model and transistors
     - -71.3, -73.0 dBc
     - -70.4, -72.2 dBc
   * - excess_agreement_5_db, bins compared
     - 0.52 dB, 1 bin
     - 1.81 dB, 3 bins
   * - excess_agreement_21_db, bins compared
     - 1.79 dB, 1 bin
     - 2.99 dB, 2 bins
   * - excess_agreement_db (excess_agreement, limit 3 dB)
     - 1.79 dB, met
     - 2.99 dB, met

Both SFDR figures sit on the ideal 8-bit converter's 54.92 dBc for these
codes, so model_agreement shows only that neither adds a spur above that
floor. The excess spurs above are those of each bench's own measure, on
point samples for the transistors. The worst comparison is on the 21-in-64
tone at 2 mA, 2.99 dB over its two bins, which meets the 3 dB limit by only
0.006 dB, and the model's largest excess spur lies 1.8 dB above the
transistors' on both tones at 2 mA. The bench prints how many bins it
compares, not which. In R1 the largest bins were the third harmonic (bin 15)
and its image on the 21-in-64 tone (bin 1), which come from the state-space
term, and the bins near Nyquist at 2 mA, which come from the binary cells'
feedthrough. doc/notes/model-step-timing.rst
gives each term's share and the attempts. Before this model the excess
spurs alone, not at the same bin, differed by 3.2 dB (4 mA) and 4.8 dB
(2 mA), and the whole excess spur of the model came from a gap between the
unary cell's two delays.

The stretch rows use coherent full-scale tones of 4096 samples with odd prime
cycle counts up to 1365 (fu/3). The number 2 is left out because it shares a
factor with 4096. The worst figures over both ranges are given in the table
below, from the runs named in section 2, each with the range it occurred in.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
     - Status
   * - sfdr_dem_dbc, DEM on, fixed-seed mismatch
     - 66.02 dBc (2 mA)
     - 65.69 dBc (2 mA)
     - 66.16 dBc (2 mA)
     - 58 dBc
     - met
   * - sndr_db, DEM on and off
     - 49.05 dB (2 mA)
     - 48.82 dB (2 mA)
     - 49.19 dB (2 mA)
     - 47 dB
     - met
   * - sfdr_dem_off_dbc, DEM off, same mismatch draw
     - 64.68 dBc (2 mA)
     - 63.98 dBc (2 mA)
     - 65.18 dBc (2 mA)
     - none
     - printed
   * - dem_gain_db, sfdr_dem_dbc less sfdr_dem_off_dbc
     - +1.34 dB
     - +1.71 dB
     - +0.99 dB
     - 0 dB (model_dem_gain)
     - met

With DEM off the worst tones lie near fu/3 at 2 mA (1229 cycles, 75.0 MHz,
at every corner in R5), where the third harmonic that the cells' tail
and cascode transients make grows with the frequency, as the 21-in-64
transistor tone shows (section 3). DEM moves other cells at every sample, so
that error spreads and the worst spur with DEM on is the 8-bit code's own,
as before. At 4 mA DEM still loses 0.09 to 0.12 dB in R5 on the code's own spur
(doc/notes/dem-gain.rst), but the row takes the worst over both ranges.

4 Cell skew
===========

The unary cells' switches are 16 times larger than the 1-unit cell's, and
every driver carries the load of a 16-unit switch, the smaller switches
making up the difference with dummy gate fingers. The spur that the remaining
skew adds is the largest bin (DC and tone bin left out) of the model with its
measured delays less the model with every cell at the mean delay, with no
mismatch and no noise. The figures are given in the table below, from the
runs named in section 2.

.. list-table::
   :header-rows: 1

   * - Delays from
     - 5-in-64 tone, 4 mA
     - 5-in-64 tone, 2 mA
     - worst 4096-sample tone, 4 mA
     - worst 4096-sample tone, 2 mA
   * - typ block run
     - -95.8 dBc
     - -103.5 dBc
     - -98.8 dBc
     - -95.5 dBc
   * - slow block run
     - -93.8 dBc
     - -101.3 dBc
     - -96.4 dBc
     - -93.0 dBc
   * - fast block run
     - -96.4 dBc
     - -101.9 dBc
     - -99.3 dBc
     - -99.5 dBc

A quarter of the -62 dBc circuit spur budget is about -74 dBc, and the skew
stays below it at every corner, on the short tone and over the sweep. The
delays that the bench read before, at the drains' half-current crossings,
held a gap of up to 3.8 ps between the two directions that came from the
hold (doc/notes/model-step-timing.rst), and gave -68.1 dBc over the sweep at
typ, 2 mA. The spread of the delays is not the cell_skew_ps of the settle
bench, which compares gate crossings.

5 Commands and run time
=======================

``make model RANGE=lo FIN=30e6 DEM=on`` runs the block runs at typ and prints
SFDR and SNDR of one 4096-sample tone, with the odd prime cycle count nearest
FIN x 4096 / 250 MHz (case_cycles, case_frequency_mhz), and says which tone
it runs. A FIN outside 0 < FIN < 125 MHz, or one that is not a number, stops
the target with an error before any simulation (``model/case.py``).

A run without hi takes the block runs of both ranges and the 4096-sample
sweep. A run at typ with hi adds the two transistor tones of that range,
run side by side, and leaves out the sweep. The CPU times (cpu_s, the
bench's own and its ngspice runs') are given in the table below. The runs
before are ``signoff sim signoff/copsteer.toml model --corner slow -j 1`` at
commit bfc39ad and the CI run of 2026-12-22 (typ with hi). After are the
model runs of the CI run R5 of section 3, with eight runs of CI at a time on
eight cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - slow, both ranges and the sweep
     - 145 s
     - 317 s
   * - typ and fast, both ranges and the sweep
     - 130 s, 106 s (CI)
     - 301 s, 278 s
   * - typ, one range with its transistor tones
     - 609 s (2 mA), 565 s (4 mA), one tone
     - 725 s (2 mA), 724 s (4 mA), two tones

Most of the rise is ``skew.sp``, whose 94 ns at a 20 ps time step take about
two CPU minutes a range. The model's tables take under a second a range, and
each tone of the sweep about 35 ms. ngspice's own analysis time for each of
the four transistor tones of R5 reads 418 to 435 s, more than cpu_s gives
for a range's two tones together. The cause of that difference has not been
traced, so cpu_s is taken as a lower bound.
