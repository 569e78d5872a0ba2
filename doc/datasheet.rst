.. ------------------------------------------------------------------------------
.. datasheet.rst  copsteer 8-bit 250 MS/s transmit DAC datasheet
.. ------------------------------------------------------------------------------

=========================================================
copsteer 8-bit 250 MS/s current-steering transmit DAC
=========================================================

1 Description
=============

copsteer is an 8-bit current-steering DAC for the transmit baseband of a radio
on IHP SG13G2, updated at 250 MS/s. It steers 2 mA or 4 mA of differential
full scale, selected by the static pin RANGE, into two on-chip 25 ohm rppd
terminations. It runs from one supply of 1.14 to 1.26 V over -40 to 85 C.

The code is segmented 4+4. The four MSBs steer 15 unary cells of 16 units each
through dynamic element matching (DEM) on a randomized tree, and the four LSBs
steer binary cells of 1, 2, 4 and 8 units. Every unit is a cascoded NMOS
current source in a common-centroid array of 255 units inside a ring of
dummies. Each cell's current is steered by an NMOS switch pair, driven by a
latched driver whose 70 uA bleeds hold a raised low level, so the switches
stay saturated at the slow corner. A wide-swing cascode range mirror biases
the array from a 100 uA reference current and holds each source at its VDSsat
plus a margin, and an integrating trim amplifier in its regulation loop holds
the reference's mid node (MIDA) at that of the tails' replica (MIDT). Every
analog device is an sg13_lv transistor, an rppd resistor or a MIM capacitor of
the kit.

The main figures are summarized in the table below, all from the run R5 of
section 7. Section 4 gives each one with its minimum, typical and maximum.

+---------------------------------------------------------+------------------+------------------+-----------+
| Parameter                                               | 2 mA range       | 4 mA range       | Source    |
+=========================================================+==================+==================+===========+
| Resolution, update rate                                 | 8 bits, 250 MS/s | 8 bits, 250 MS/s | design    |
+---------------------------------------------------------+------------------+------------------+-----------+
| Full-scale current, typical                             | 1.995 mA         | 3.984 mA         | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| Full-scale error, worst corner                          | 0.43 %           | 0.61 %           | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| INL of the DC sweep, worst of the mismatch set          | 0.48 LSB         | not run          | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| INL from the cell currents, worst of the mismatch set   | 0.48 LSB         | 0.37 LSB         | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| DNL of the DC sweep, worst of the mismatch set          | 0.34 LSB         | not run          | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| DNL from the cell currents, worst of the mismatch set   | 0.34 LSB         | 0.26 LSB         | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| Settling to 0.5 LSB, worst corner                       | not run          | 1.02 ns          | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| SFDR, DEM on, worst tone up to 83 MHz                   | 65.7 dBc         | 65.7 dBc         | model     |
+---------------------------------------------------------+------------------+------------------+-----------+
| SNDR, worst tone up to 83 MHz                           | 48.8 dB          | 49.1 dB          | model     |
+---------------------------------------------------------+------------------+------------------+-----------+
| IMD3, two tones of -6 dBFS, worst pair up to 83 MHz     | -62.6 dBc        | -62.5 dBc        | model     |
+---------------------------------------------------------+------------------+------------------+-----------+
| Output noise density at code 129, worst corner          | -149.9 dBc/Hz    | -155.5 dBc/Hz    | model     |
+---------------------------------------------------------+------------------+------------------+-----------+
| Excess spur on the 21-in-64 tone (82 MHz), worst corner | -70.7 dBc        | -71.6 dBc        | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| Power of the analog circuit, typical                    | 4.62 mW          | 7.03 mW          | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+

2 Pins
======

The pins of the copsteer macro are listed in the table below.

+----------------+----------------+------------------------------------------------------------+
| Pin            | Type           | Description                                                |
+================+================+============================================================+
| VDD            | supply         | 1.14 to 1.26 V for the bias, drivers, clock buffer and     |
|                |                | logic                                                      |
+----------------+----------------+------------------------------------------------------------+
| VDDOP, VDDON   | supply         | termination supplies of OUTP and OUTN, tied to VDD outside |
|                |                | the macro                                                  |
+----------------+----------------+------------------------------------------------------------+
| VSS            | ground         |                                                            |
+----------------+----------------+------------------------------------------------------------+
| IREF           | analog input   | reference current of 100 uA, sourced into the pin from     |
|                |                | VDD; the pin's voltage and the source's compliance are in  |
|                |                | section 3                                                  |
+----------------+----------------+------------------------------------------------------------+
| RANGE          | static input   | full scale of 4 mA when high, 2 mA when low                |
+----------------+----------------+------------------------------------------------------------+
| CLK            | clock input    | 250 MHz update clock                                       |
+----------------+----------------+------------------------------------------------------------+
| D7 to D0       | input          | straight binary code, sampled on the rising edge of CLK    |
+----------------+----------------+------------------------------------------------------------+
| DEM_EN         | static input   | DEM on the unary cells when high, thermometer code when    |
|                |                | low                                                        |
+----------------+----------------+------------------------------------------------------------+
| RST_N          | input          | reset, active low, loads the DEM's LFSR seed               |
+----------------+----------------+------------------------------------------------------------+
| OUTP           | analog output  | carries code x I_LSB through its 25 ohm termination        |
+----------------+----------------+------------------------------------------------------------+
| OUTN           | analog output  | carries (255 - code) x I_LSB through its 25 ohm            |
|                |                | termination                                                |
+----------------+----------------+------------------------------------------------------------+

The differential output v(OUTN) - v(OUTP) rises with the code. Its peak is
I_FS x 25 ohm, about 100 mV in the 4 mA range and 50 mV in the 2 mA range, and
each output swings below its supply by the same amount.

3 Operating conditions
======================

The macro is characterized at the three corners in the table below. Each
corner sets process, supply, temperature and the rppd and MIM corners
together. The bias loop and margins are also run at four crossed corners
(doc/crossings.rst).

+--------+-----+--------+-------------+------------+
| Corner | MOS | VDD    | Temperature | rppd, MIM  |
+========+=====+========+=============+============+
| typ    | tt  | 1.20 V | 27 C        | typical    |
+--------+-----+--------+-------------+------------+
| slow   | ss  | 1.14 V | -40 C       | worst case |
+--------+-----+--------+-------------+------------+
| fast   | ff  | 1.26 V | 85 C        | best case  |
+--------+-----+--------+-------------+------------+

The testbenches drive the macro as it is used. The clock enters through 50 ohm
with 50 ps edges, IREF is 100 uA with 2 Mohm and 1 pF in parallel, the static
pins enter through 50 ohm, and each output is loaded by a 1 pF MIM capacitor.
The logic runs in Icarus through d_cosim with a fixed clock-to-output delay of
105.8 ps, that of the kit flip-flop the flow maps it to in the fast library,
and reaches the drivers through kit buffers.

The IREF pin sits at VBC, the cascodes' gate bias, within 0.5 mV, because the
resistor Rx between them carries only the gate leakage of VBC's loads. In the
full-scale runs R8 of section 7 it sits at 0.652 V (fast, 2 mA) to 0.779 V
(slow, 4 mA) at the three corners, and at 0.696 V and 0.733 V at typ in the
2 mA and 4 mA ranges. Of the points run it is highest at slow process, low
supply and high temperature, where the trim amplifier saturates and lifts VBC
(section 4.7): at slow process, 1.14 V and 85 C it reads 0.891 V in the 4 mA
range with worst-case passives (0.874 V with best-case ones), which leaves
0.249 V across the source. The source that feeds IREF must keep its 100 uA,
and an output resistance of at least 2 Mohm, with only the rest of the
supply, VDD less the pin's voltage, across it.

The testbenches' IREF source gives 100 uA x tanh(V / 0.1 V) of the voltage V
across it, so its compliance is about 0.1 V: it is 1 % short of 100 uA with
0.265 V across it. In R8 it is 0.15 % short at the slow corner in the 4 mA
range, less than 0.1 % short at the other corners and ranges, and 1.4 % short
at slow process, 1.14 V and 85 C in the 4 mA range with worst-case passives.

The timing of the interface is given in the table below.

+------------------------------------------+--------+--------+--------+---------------+-------------------+
| Parameter                                | Min    | Typ    | Max    | Unit          | Source            |
+==========================================+========+========+========+===============+===================+
| Clock frequency                          |        | 250    |        | MHz           | design            |
+------------------------------------------+--------+--------+--------+---------------+-------------------+
| Latency, sampling edge of CLK to the     |        | 1.5    |        | clock periods | design            |
| falling edge that switches the cells     |        |        |        |               |                   |
+------------------------------------------+--------+--------+--------+---------------+-------------------+
| CLK falling edge to switch gate          | 0.248  | 0.319  | 0.420  | ns            | R5 settle,        |
| crossing, 4 mA                           |        |        |        |               | extracted array   |
+------------------------------------------+--------+--------+--------+---------------+-------------------+
| Least time from a latch closing to a     | 192    | 207    | 227    | ps            | R5 tone,          |
| change at its input                      |        |        |        |               | extracted array   |
+------------------------------------------+--------+--------+--------+---------------+-------------------+

4 Electrical characteristics
============================

Every figure below is from the run R5 of section 7 unless it names another.
Typical is the typ corner. Minimum and maximum are taken over the three
corners, and over the 12 fixed-seed mismatch samples at each corner where the
bench draws them. For a figure over the mismatch set, typical is the median of
the 12 samples at typ. Spurs are given in dBc, so their minimum is the lowest
spur. The last column names the bench and the source of the figure. Extracted
means that copsteer_array was simulated from its Magic extraction and the
other blocks from their schematics with estimated wire loads. Model means the
error model of doc/model.rst, with parameters from its own block runs on the
extracted array at the same corner.

4.1 Static characteristics
--------------------------

The static figures are given in the table below. The DC sweep of all 256 codes
runs in the 2 mA range, where a unit's overdrive is smallest and its mismatch
largest. It guards Newton's iterates with clamps on the tails and a weak hold
of VBN, and a sweep fails where a clamp carries more than 1 pA or the hold
more than 1 nA at a recorded point (doc/notes/static-dc-convergence.rst). Both
ranges are covered by the INL and DNL computed from the 19 cell currents of
the extracted array alone (bench cells of signoff/array.toml). INL is an
endpoint figure, and nothing is trimmed.

+--------------------------------+--------+------------+------------+------------+-------+----------------------+
| Parameter                      | Range  | Min        | Typ        | Max        | Unit  | Bench, source        |
+================================+========+============+============+============+=======+======================+
| Full-scale current             | 2 mA   | 1.991      | 1.995      | 1.996      | mA    | fullscale, extracted |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+
|                                | 4 mA   | 3.975      | 3.984      | 3.984      | mA    | fullscale, extracted |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+
| Full-scale error against       | 2 mA   | 0.19       | 0.26       | 0.43       | %     | fullscale, extracted |
| nominal                        |        |            |            |            |       |                      |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+
|                                | 4 mA   | 0.39       | 0.39       | 0.61       | %     | fullscale, extracted |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+
| INL, DC sweep, DEM off         | 2 mA   | 0.122      | 0.266      | 0.483      | LSB   | static, extracted    |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+
| DNL, DC sweep, DEM off         | 2 mA   | 0.093      | 0.167      | 0.340      | LSB   | static, extracted    |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+
| INL from the cell currents     | 2 mA   | 0.123      | 0.266      | 0.483      | LSB   | cells, extracted     |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+
|                                | 4 mA   | 0.092      | 0.202      | 0.368      | LSB   | cells, extracted     |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+
| DNL from the cell currents     | 2 mA   | 0.094      | 0.167      | 0.341      | LSB   | cells, extracted     |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+
|                                | 4 mA   | 0.066      | 0.128      | 0.261      | LSB   | cells, extracted     |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+
| Output low level at full scale | 2 mA   | 1.086      | 1.150      | 1.214      | V     | fullscale, extracted |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+
|                                | 4 mA   | 1.032      | 1.100      | 1.169      | V     | fullscale, extracted |
+--------------------------------+--------+------------+------------+------------+-------+----------------------+

The worst INL of the DC sweep, 0.483 LSB, is at slow sample 11, and its worst
DNL, 0.340 LSB, is at slow sample 9. The cell currents agree, with their worst
INL, 0.483 LSB, at slow sample 11 and their worst DNL, 0.341 LSB, at slow
sample 9, both in the 2 mA range. The full-scale error is largest at the fast
corner in the 4 mA range (0.61 %), where the gate leakage of the VBC capacitor
takes the most of the reference current. The trim holds MIDA about 27 mV higher there
than the bias without it did, and VBC and the IREF pin rise with it, so the
leakage grows (doc/notes/bias-regulation-gain.rst). The output low level is
lowest at the slow corner in the 4 mA range.

The static plot of section 5 shows slow sample 11 of R5, the worst INL of the
set. Its post.log reads an INL of 0.483 LSB and a DNL of 0.200 LSB, and the
hold of VBN carried at most 0.176 nA there, against the 1 nA at which a sweep
fails. The INL peaks at code 142 and carries a sawtooth that repeats every 16
codes, which is the random mismatch of the binary cells. In that sample they
read B0 -1.50 %, B1 +2.07 %, B2 +1.20 % and B3 +0.04 % against their weights
in endpoint LSB. A step onto a code 4k + 2, where B1 takes over from B0,
therefore gains 0.056 LSB, a step onto 16k + 4 or 16k + 12 gains 0.022 LSB,
and a step onto 16k + 8, where B3 takes over from the three below it, loses
0.072 LSB. The bow and the larger steps at multiples of 16, up to -0.200 LSB
at code 208, are the unary cells'. R6 printed the binary cells' errors and
the steps onto codes 2 and 4 from that sample's sweeps, and the INL peak and
the other steps were read from the same sweeps with measure/linearity.py.

4.2 Dynamic characteristics
---------------------------

The tone figures come from the whole DAC on coherent tones of 5 cycles in 64
samples (19.53 MHz) and 21 cycles in 64 samples (82.03 MHz, near fu/3), full
scale, measured from DC to fs/2 with no window. On the 5-in-64 codes an ideal
8-bit converter reads 54.92 dBc, so the SFDR of that tone shows only that the
circuit adds nothing above that floor. The excess spur is the largest spur of
the difference between the output and an ideal zero-order hold of the codes
after a fitted gain, offset and delay, which shows what the circuit adds. The
step figures come from full-scale steps and from steps across the major carry
(127 to 128 and back) in the 4 mA range. The figures are given in the table
below.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| SFDR, 5-in-64 tone, DEM off    | 2 mA   | 54.93   | 54.94   | 54.94   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 54.94   | 54.95   | 54.96   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| SFDR, 5-in-64 tone, DEM on     | 4 mA   | 55.01   | 55.01   | 55.03   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Excess spur, 5-in-64, DEM off  | 2 mA   | -82.3   | -79.7   | -78.3   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | -80.4   | -80.4   | -80.1   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Excess spur, 5-in-64, DEM on   | 4 mA   | -74.3   | -74.2   | -73.4   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| SFDR, 21-in-64 tone, DEM off   | 2 mA   | 53.92   | 53.92   | 53.98   | dBc   | tone_fu3, extracted  |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 53.83   | 53.83   | 53.95   | dBc   | tone_fu3, extracted  |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Excess spur, 21-in-64, DEM off | 2 mA   | -76.0   | -72.2   | -70.7   | dBc   | tone_fu3, extracted  |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | -74.4   | -73.0   | -71.6   | dBc   | tone_fu3, extracted  |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Sample error after gain and    | 2 mA   | 0.0032  | 0.0034  | 0.0036  | LSB   | tone, extracted      |
| offset fit, DEM off            |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 0.0057  | 0.0061  | 0.0063  | LSB   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Settling to 0.5 LSB from the   | 4 mA   | 0.928   | 0.971   | 1.022   | ns    | settle, extracted    |
| CLK falling edge               |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Falling switch gate from its   | 4 mA   | 3.07    | 5.66    | 9.34    | mV    | settle, extracted    |
| low level 1 ns after the edge  |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Spread of the 19 cells' gate   | 4 mA   | 0.91    | 2.12    | 4.15    | ps    | settle, extracted    |
| crossings                      |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Peak VBN excursion after the   | 4 mA   | 43.8    | 49.9    | 51.5    | uV    | settle, extracted    |
| step                           |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Peak VBC excursion after the   | 4 mA   | 0.380   | 0.420   | 0.432   | mV    | settle, extracted    |
| step                           |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

Two of these figures have limits of the design's own. A falling gate must be
within 10 mV of its low level 1 ns after the edge (row gate_settle), and it is
at every corner, with 9.34 mV at slow the closest, because each side of every
driver carries a 70 uA bleed that holds the low level and lands the gate
(doc/notes/driver-low-level.rst). The excess spur of the 21-in-64 tone must be
at most -70 dBc (row excess_spur_fu3), and it is at every corner, with the
least margin, 0.7 dB, at fast in the 2 mA range. The image of the second
harmonic came from the P side of each driver running 4 to 9 ps behind the N
side. The second inverter now has its own input inverter, and that image is
gone (doc/notes/driver-side-skew.rst). The 2 mA range has no step run.

4.3 Glitch impulse
------------------

The glitch impulse is the area of the largest lobe of the differential output
outside the band between its old and new levels, within the first period after
the edge. It is measured on the full-scale steps (0 to 255 and back) and
across the major carry (127 to 128 and back) in the 4 mA range, and the worse
direction is given. The figures are given in the table below, from the settle
bench of R5 at every corner.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Glitch impulse, full-scale     | 4 mA   | 0.94    | 1.47    | 2.17    | pV s  | settle, extracted    |
| step, worse direction          |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Glitch impulse, major carry,   | 4 mA   | 0.022   | 0.027   | 0.027   | pV s  | settle, extracted    |
| worse direction                |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

The full-scale glitch is mostly the switches' gate-drain feedthrough, which
scales with the code step and so adds no distortion. A glitch that depends on
the code, such as the carry's, gives odd harmonics of about 4 G f0 against the
full-scale tone for a glitch G at each crossing of mid-scale. The worst carry
glitch, 0.027 pV s at slow, is then about -81 dBc at 83 MHz, below the excess
spur of the 21-in-64 tone in section 4.2. The 2 mA range has no step run.

4.4 Spectral purity over frequency
----------------------------------

The spectral figures up to fu/3 come from the error model, on coherent full-
scale tones of 4096 samples with every odd prime cycle count from 3 to 1361
(0.18 to 83.1 MHz), under one fixed-seed mismatch draw of the units and with
thermal noise of the code-129 density of section 4.5. IMD3 comes from two
equal tones of -6 dBFS each on records of the same length, with odd, coprime
cycle counts 1.0 to 2.0 MHz apart and the pair's centre stepped in 64 steps
from 1.28 to 83.31 MHz. No third-order product of a pair falls on DC, a tone
or another product of second or third order. IMD3 is the larger of the products at 2 f1 - f2 and 2 f2 - f1, folded
into the first Nyquist zone, against the weaker tone. Each figure in the table
below is the worst over those tones or pairs at one corner, and minimum,
typical and maximum are taken over the three corners. The IMD3 with DEM off is
read from the model's sweep table (model_sweep.csv) of the same runs, and
every other figure is printed by the model bench.

+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit     | Bench, source     |
+================================+========+=========+=========+=========+==========+===================+
| SFDR, DEM on                   | 2 mA   | 65.69   | 66.02   | 66.16   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 65.70   | 66.06   | 66.31   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| SFDR, DEM off                  | 2 mA   | 63.98   | 64.68   | 65.18   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 65.82   | 66.16   | 66.40   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| SNDR, DEM on                   | 2 mA   | 48.82   | 49.05   | 49.19   | dB       | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 49.08   | 49.28   | 49.41   | dB       | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| DEM's gain, worst SFDR on less | 2 mA   | 0.99    | 1.34    | 1.71    | dB       | model             |
| off                            |        |         |         |         |          |                   |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | -0.12   | -0.10   | -0.09   | dB       | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Spur added by the cells'       | 2 mA   | -99.5   | -95.5   | -93.0   | dBc      | model             |
| timing skew                    |        |         |         |         |          |                   |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | -99.3   | -98.8   | -96.4   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| IMD3, DEM on                   | 2 mA   | -62.62  | -62.58  | -62.57  | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | -62.66  | -62.60  | -62.55  | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| IMD3, DEM off                  | 2 mA   | -63.51  | -63.26  | -62.90  | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | -64.11  | -63.90  | -63.60  | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+

Every level of the DEM tree is randomized, each single cell lit with chance
v/(2k + 1), so every unary cell is used n/15 of the time on average. DEM's
gain over both ranges (row model_dem_gain, the worst SFDR of both ranges with
DEM on less that with DEM off) is +0.99 dB at fast, +1.34 dB at typ
and +1.71 dB at slow. In the 2 mA range the worst spur with DEM off lies at
75.0 MHz at every corner, and DEM spreads it into noise. In the 4 mA range the
worst spur is one of the 8-bit code itself, which DEM cannot lower, so its
gain there is -0.09 to -0.12 dB (doc/notes/dem-gain.rst). The skew spur is the
largest spur of the model with its measured switching instants less the same
model with every cell at the mean instant, taken over the 4096-sample tones.

The codes of the tone pairs alone, through an ideal 8-bit converter,
read -63.12 dBc of IMD3 at worst (imd3_ideal_dbc). The model's worst IMD3 lies
between -64.11 and -62.55 dBc over the corners, ranges and settings of DEM, at
most 0.57 dB above that level, so it is mostly set by the 8-bit code. With DEM
on the worst pair is centred at 76.8 MHz at every corner, and with DEM off at
50.8 MHz. IMD3 has not been run on the transistor circuit.

The model is compared with the transistors at typ on the 5-in-64 and 21-in-64
tones, DEM off, with no mismatch and no noise. The excess agreement is the
largest difference between model and transistors over the bins of the excess
error's spectrum that lie within 10 dB of the transistors' largest spur (row
excess_agreement, at most 3 dB). The comparison is given in the table below.

+--------+-------+-------------+-------------+------------+-------------+-------------+---------------+
| Range  | Tone  | Model SFDR  | Transistor  | Difference | Model       | Transistor  | Excess        |
|        |       |             | SFDR        |            | excess spur | excess spur | agreement     |
+========+=======+=============+=============+============+=============+=============+===============+
| 2 mA   | 5/64  | 54.946 dBc  | 54.942 dBc  | 0.004 dB   | -77.9 dBc   | -79.7 dBc   | 1.81 dB,      |
|        |       |             |             |            |             |             | 3 bins        |
+--------+-------+-------------+-------------+------------+-------------+-------------+---------------+
| 2 mA   | 21/64 |             |             |            | -70.4 dBc   | -72.2 dBc   | 2.99 dB,      |
|        |       |             |             |            |             |             | 2 bins        |
+--------+-------+-------------+-------------+------------+-------------+-------------+---------------+
| 4 mA   | 5/64  | 54.945 dBc  | 54.949 dBc  | 0.004 dB   | -80.0 dBc   | -80.4 dBc   | 0.52 dB,      |
|        |       |             |             |            |             |             | 1 bin         |
+--------+-------+-------------+-------------+------------+-------------+-------------+---------------+
| 4 mA   | 21/64 |             |             |            | -71.3 dBc   | -73.0 dBc   | 1.79 dB,      |
|        |       |             |             |            |             |             | 1 bin         |
+--------+-------+-------------+-------------+------------+-------------+-------------+---------------+

The SFDR agrees within 0.004 dB in both ranges, against the 3 dB limit. The
excess error's spectrum agrees within 2.99 dB, against 3 dB, and the 21-in-64
tone in the 2 mA range keeps the least room, 0.006 dB, where the model's
excess spur lies 1.8 dB above the transistors'.

4.5 Noise spectral density
--------------------------

The output noise density comes from a .noise run of the cells at code 129 in
the model's own block run at each corner, taken over 1 to 125 MHz on the
differential output. ngspice has no periodic noise analysis, so this is an
estimate of the switched circuit's noise. It is given against a full-scale
tone of the same range, whose peak is 255 I_unit R_L, beside the quantization
noise of an ideal 8-bit converter at 250 MS/s spread evenly over the first
Nyquist zone (6.02 x 8 + 1.76 dB below the tone over 125 MHz). The figures are
given in the table below.

+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit     | Bench, source     |
+================================+========+=========+=========+=========+==========+===================+
| Output noise density,          | 2 mA   | 0.948   | 1.007   | 1.033   | nV/rtHz  | model block run,  |
| differential                   |        |         |         |         |          | R5                |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 1.004   | 1.057   | 1.075   | nV/rtHz  | model block run,  |
|                                |        |         |         |         |          | R5                |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Output noise density against a | 2 mA   | -152.1  | -150.9  | -149.9  | dBc/Hz   | model block run,  |
| full-scale tone                |        |         |         |         |          | R5                |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | -157.6  | -156.5  | -155.5  | dBc/Hz   | model block run,  |
|                                |        |         |         |         |          | R5                |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Quantization noise of an ideal | both   |         | -130.9  |         | dBc/Hz   | computed          |
| 8-bit converter                |        |         |         |         |          |                   |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+

At code 129 the circuit's noise lies 19.0 to 26.7 dB below the quantization
noise, and it is highest against the tone in the 2 mA range at fast, where the
tone is smallest. The noise of VBN and VBC is common to every cell. Near
mid-scale, where the cells divide evenly between OUTP and OUTN, it cancels in
the differential output, so the density is lowest near mid-scale and rises
toward both ends of the code range. A full-scale tone spends most of its time
away from mid-scale. The density at other codes has not been run, and no
figure is given for what the noise costs in SNDR.

4.6 Power
---------

The supply power of the analog circuit is measured during the 5-in-64 tone,
from VDD, VDDOP and VDDON together, so it includes the full-scale current
drawn through the terminations (4.8 mW in the 4 mA range at 1.20 V). The 19
drivers are fed through a branch of their own, on which the tone bench reads
their share. One 70 uA bleed of each driver conducts at all times. The logic
draws no current in ngspice, so its power is taken from the flow. The figures
are given in the table below.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Analog circuit, DEM off        | 2 mA   | 4.15    | 4.62    | 5.23    | mW    | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 6.44    | 7.03    | 7.75    | mW    | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Analog circuit, DEM on         | 4 mA   | 6.51    | 7.11    | 7.84    | mW    | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| The 19 drivers within it, DEM  | 2 mA   | 1.50    | 1.83    | 2.27    | mW    | tone, extracted      |
| off                            |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 1.50    | 1.83    | 2.28    | mW    | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Logic, typical library         | both   |         | 2.22    |         | mW    | flow, routed logic   |
| (1.20 V, 25 C), input activity |        |         |         |         |       |                      |
| 0.5                            |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

The power row's limit is 12 mW at typ in the 4 mA range with DEM on, and it
reads 7.11 mW there.

4.7 Bias loop and margins
-------------------------

The range mirror's loop is broken in two places without moving the operating
point, with copsteer_array as the gate load (doc/stability.rst). The break at
VBN opens Md's own loop together with the regulation, and the break at the
reference sources' gates opens the regulation through MIDA without it. The row
bias_stability takes the smaller margin, which is that of the break at VBN at
every corner. MIDA - MIDT is the reference's mid node less the tails' replica
at full scale, which the trim amplifier regulates. The margins are VDS less
the model's VDSsat (PSP's vdss) at full scale, of the unit source and cascode
and of the reference source and cascode in copsteer_bias. The figures at the
three corners are given in the table below.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Phase margin, break at VBN     | 2 mA   | 63.8    | 64.6    | 64.6    | deg   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 69.3    | 70.5    | 71.4    | deg   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Unity-gain frequency, break at | 2 mA   | 6.80    | 8.10    | 9.92    | MHz   | loop, extracted      |
| VBN                            |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 5.64    | 6.69    | 8.24    | MHz   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Phase margin, break at the     | 2 mA   | 91.8    | 92.1    | 92.6    | deg   | loop, extracted      |
| reference sources' gates       |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 87.7    | 87.7    | 88.2    | deg   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Unity-gain frequency, break at | 2 mA   | 1.18    | 1.28    | 1.36    | MHz   | loop, extracted      |
| the reference sources' gates   |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 1.16    | 1.25    | 1.34    | MHz   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| MIDA - MIDT                    | 2 mA   | -0.02   | +0.47   | +0.70   | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | -0.35   | +0.09   | +0.33   | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Unit source margin             | 2 mA   | 167     | 185     | 206     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 136     | 146     | 163     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Unit cascode margin            | 2 mA   | 229     | 285     | 340     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 176     | 228     | 276     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Reference source margin        | 2 mA   | 167     | 180     | 195     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 135     | 144     | 154     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Reference cascode margin       | 2 mA   | 105     | 196     | 210     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 112     | 179     | 179     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

The limits are 60 deg on the smaller phase margin, 5 mV either way on MIDA -
MIDT (row mid_error), 100 mV on the unit source and 50 mV on every other
margin, and all are met at every corner in both ranges. IREF comes from
outside, so no block is self-biased.

The same figures at the four crossed corners of doc/crossings.rst are given in
the table below, from R7, with the full-scale error against the bias's own
budget (row full_scale_budget). Each row gives the least and greatest over the
crossings, and the crossing of the worst, which is the least margin or the
largest error.

+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
| Parameter                      | Range  | Min     | Max     | Crossing of the worst | Unit  | Limit   |
+================================+========+=========+=========+=======================+=======+=========+
| Phase margin, break at VBN     | 2 mA   | 63.1    | 66.1    | fast_wcs              | deg   | 60      |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
|                                | 4 mA   | 69.7    | 72.1    | fast_wcs              | deg   | 60      |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
| Phase margin, break at the     | 2 mA   | 91.5    | 93.3    | slow_bcs              | deg   | 60      |
| reference sources' gates       |        |         |         |                       |       |         |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
|                                | 4 mA   | 86.9    | 89.1    | slow_bcs              | deg   | 60      |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
| MIDA - MIDT                    | 2 mA   | -0.43   | +1.76   | fast_hot_low          | mV    | -5 to 5 |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
|                                | 4 mA   | -0.66   | +1.32   | fast_hot_low          | mV    | -5 to 5 |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
| Full-scale error against       | 2 mA   | 0.27    | 0.43    | slow_cold             | %     | 0.7     |
| nominal                        |        |         |         |                       |       |         |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
|                                | 4 mA   | 0.47    | 0.79    | fast_hot_low          | %     | 0.7     |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
| Unit source margin             | 2 mA   | 148     | 225     | slow_bcs              | mV    | 100     |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
|                                | 4 mA   | 118     | 180     | slow_bcs              | mV    | 100     |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
| Unit cascode margin            | 2 mA   | 224     | 321     | fast_hot_low          | mV    | 50      |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
|                                | 4 mA   | 159     | 258     | fast_hot_low          | mV    | 50      |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
| Reference source margin        | 2 mA   | 148     | 214     | slow_bcs              | mV    | 50      |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
|                                | 4 mA   | 117     | 173     | slow_bcs              | mV    | 50      |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
| Reference cascode margin       | 2 mA   | 95      | 227     | fast_hot_low          | mV    | 50      |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+
|                                | 4 mA   | 86      | 178     | fast_hot_low          | mV    | 50      |
+--------------------------------+--------+---------+---------+-----------------------+-------+---------+

Both phase margins, MIDA - MIDT and every VDS margin are met at these four
crossings. At slow process, 1.14 V and 85 C, a combination that the ranges
also allow and that is not among the four, the trim amplifier saturates, so
MIDA - MIDT leaves its band and the unit and reference cascodes lose their
saturation margins in the 4 mA range (signoff/pending,
doc/notes/trim-saturation-slow-hot.rst). The least room over a limit is the
unit source's, 118 mV against 100 mV at slow_bcs in the 4 mA range, and the
least margin is the reference cascode's, 86 mV against 50 mV at fast_hot_low
in the 4 mA range. The full-scale error at fast_hot_low in the 4 mA range,
0.79 %, is within the specification's 3 % but over the bias's own 0.7 %, which
CI judges at the locked corners only. It is open in signoff/pending with that figure, and
doc/notes/bias-regulation-gain.rst breaks down the current lost from the IREF
pin there and records three attempts. At fast_wcs in the 4 mA range the error
reads 0.696 %.

4.8 Start-up and range change
-----------------------------

The startup bench ramps the supply from 0 in 100 ns with the code at full
scale in the range of the run, and then toggles RANGE both ways. Overshoot is
the peak full-scale current over its final value, and settling counts to
0.5 LSB of the final or new range, staying there. The figures are given in the
table below at every corner, with the range that each run starts in.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Full-scale overshoot at        | 2 mA   | 0.0000  | 0.0000  | 0.0001  | %     | startup, extracted   |
| power-up                       |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 0.0000  | 0.0001  | 0.0063  | %     | startup, extracted   |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Start-up settling from the     | 2 mA   | 1677    | 1842    | 2012    | ns    | startup, extracted   |
| start of the ramp              |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 1642    | 1753    | 1833    | ns    | startup, extracted   |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Range change settling, worse   | 2 mA   | 810     | 916     | 984     | ns    | startup, extracted   |
| direction                      |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 812     | 919     | 983     | ns    | startup, extracted   |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

The limits are 10 % of overshoot and 1 us of range settling, and both are met
at every corner in both ranges. The change from 2 mA to 4 mA is the slower one
in every run, and takes at most 984 ns, at fast, 16 ns inside the limit. The
change from 4 mA to 2 mA takes 735 to 891 ns. Both are set by the trim, which
removes the last 1.5 % of the change with a time constant near 230 ns
(doc/notes/bias-regulation-gain.rst). The bench also fails a run whose settled
level in any window is more than 3 % from its range's nominal, or whose RANGE
change does not halve or double the full scale within 3 %. The worst level
error is 0.61 %, at fast.

5 Typical performance curves
============================

The plots below are made by ``make plots RUNS=... RUN_NAME=...``
(scripts/plot_datasheet.py) from the run folders of signoff, and each names
its run in its title. The tone, static linearity, model sweep, noise and
settling plots are from R5, made by R6. The layout plot is made by
``make layout-image`` (R3) from the GDS of layout/copsteer_array.tcl.

.. figure:: tone_spectrum.png

   Spectrum of the 5-in-64 tone at typ, DEM off, in both ranges. Dots are the
   transistors with the extracted array, crosses the model.

.. figure:: model_sweep.png

   Model SFDR, SNDR and IMD3 against output frequency at typ, 4096-sample
   records, DEM on and off, both ranges, under the fixed-seed mismatch draw.
   IMD3 is plotted at the centre of each tone pair. Where the run holds the
   tone and tone_fu3 benches at typ, the transistor tones at 5 and 21 in 64 are
   marked on the SFDR plot, squares for their 64-sample SFDR, which the 8-bit
   code holds near 54.9 dBc, and open diamonds for the tone over the excess
   spur.

.. figure:: noise_density.png

   Output noise density at code 129 against a full-scale tone of the same
   range at each corner, from the model's block runs on the extracted array,
   beside the quantization noise of an ideal 8-bit converter at 250 MS/s.

.. figure:: static_linearity.png

   INL and DNL of the sample with the worst INL over every corner and sample
   of the runs read, from the DC sweep on the extracted array. In R5 this is
   slow sample 11, 2 mA.

.. figure:: settling_step.png

   Rising full-scale step at the slow corner, 4 mA, DEM off, on the extracted
   array, and its approach to the 0.5 LSB band.

.. figure:: copsteer_array.png

   Layout of copsteer_array, 255 units on a 16 x 16 grid in a ring of dummies.

6 Logic, layout and block areas
===============================

The DEM logic is placed and routed by the kit's stock OpenROAD flow and timed
on the routed database at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) standard-cell libraries, with a 5 % derate. The array is the
one drawn block. The area of the bias block is the sum of its devices' areas
(gate area of each transistor, plate area of each capacitor), printed by the
fullscale bench, since it is not drawn. The areas are given in the table
below.

+----------------------------------------+---------+---------+---------+-------+----------------------------------+
| Figure                                 | Min     | Typ     | Max     | Unit  | Bench, source                    |
+========================================+=========+=========+=========+=======+==================================+
| Bias block, decoupling and trim        | 3998    | 3998    | 3998    | um2   | fullscale, device sum, R5        |
| included                               |         |         |         |       |                                  |
+----------------------------------------+---------+---------+---------+-------+----------------------------------+
| Logic, placed cells                    |         | 9495    |         | um2   | flow, routed logic, R5           |
+----------------------------------------+---------+---------+---------+-------+----------------------------------+
| Array, dummies included                |         | 32410   |         | um2   | array configuration, layout, R5  |
+----------------------------------------+---------+---------+---------+-------+----------------------------------+

The bias block's area is the same at every corner, as it is a sum of device
sizes. The trim amplifier with its capacitor Cy and the shorter Md added
1203 um2 to it (doc/notes/bias-regulation-gain.rst). The flow runs once, so
the logic's area has no minimum or maximum. Its power, from the same run at
the typical library, is given in section 4.6. The timing and checks of the
logic and the array are given in the table below.

+-----------------------------------------------+--------------------------------+--------------------------------+
| Figure                                        | Value                          | Source                         |
+===============================================+================================+================================+
| Routing violations                            | 0                              | flow, routed logic, R5         |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Setup and hold slack, slow library            | 0.334 ns, 0.126 ns             | flow, routed logic, R5         |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Setup and hold slack, fast library            | 1.206 ns, 0.097 ns             | flow, routed logic, R5         |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Failed checks of the logic's testbenches in   | 0                              | logic, RTL, R5                 |
| Icarus                                        |                                |                                |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Array DRC and LVS                             | no violation, 648 devices and  | array configuration, layout,   |
|                                               | 22 ports match                 | R5                             |
+-----------------------------------------------+--------------------------------+--------------------------------+

The bias block, switches, drivers and terminations are not drawn yet, so no
area of the whole macro is given.

7 Runs
======

The runs behind the figures are listed in the table below.

+------+--------------------------------------------------------------+----------------+------------------------------+
| Run  | Command                                                      | Date           | Result                       |
+======+==============================================================+================+==============================+
| R5   | bash .ci/run in a clean clone of commit c3b80b4 with an      | 2026-12-24,    | SIGNOFF PASS on              |
|      | empty HOME, which runs make test, signoff run                | 01:34 to 02:09 | signoff/array.toml and on    |
|      | signoff/array.toml and signoff run signoff/copsteer.toml     | UTC            | signoff/copsteer.toml        |
+------+--------------------------------------------------------------+----------------+------------------------------+
| R6   | make plots RUNS=<folder of R5> RUN_NAME=R5                   | 2026-12-24,    | every plot but the layout    |
|      | PLOTS=static_linearity, then the same with                   | 02:17 UTC      | plot                         |
|      | PLOTS=tone_spectrum,settling_step,model_sweep,noise_density, |                |                              |
|      | both with the folder build/signoff/copsteer of R5's clone    |                |                              |
+------+--------------------------------------------------------------+----------------+------------------------------+
| R3   | make layout-image                                            | 2026-12-22     | the layout plot              |
+------+--------------------------------------------------------------+----------------+------------------------------+
| R7   | signoff sim benches/crossings.toml fullscale --corner NAME   | 2026-12-23 and | the crossed corners of       |
|      | --at hi=N and signoff sim benches/crossings.toml loop        | 2026-12-24     | section 4.7, on the          |
|      | --corner NAME --at hi=N, one crossing and one range a run,   |                | extracted array              |
|      | on the circuit of R5, with the full-scale bench of commit    |                |                              |
|      | 088149e (KLU, itl2 2000, node sets), which read the locked   |                |                              |
|      | corners the same as R5 to 0.0002 % of full scale             |                |                              |
+------+--------------------------------------------------------------+----------------+------------------------------+
| R8   | signoff sim CONFIG fullscale --corner NAME --at hi=N, one    | 2026-12-24,    | the IREF pin's voltage and   |
|      | corner and one range a run, at typ, slow and fast and at ss, | 14:41 to 14:42 | the source's shortfall of    |
|      | 1.14 V, 85 C with worst-case and with best-case passives, on | UTC            | section 3, and the figures   |
|      | the circuit of R5. CONFIG is a copy of                       |                | at ss, 1.14 V, 85 C in       |
|      | benches/crossings.toml with those five corners, whose        |                | signoff/pending; at the      |
|      | fullscale bench is benches/fullscale.sp with v(IREF), v(VBC) |                | three corners every figure   |
|      | and the trim output Y also written; neither copy is kept in  |                | that the bench prints equals |
|      | the repository                                               |                | R5's to the digits given     |
+------+--------------------------------------------------------------+----------------+------------------------------+

In R5 all 31 rows of signoff/copsteer.toml were met and every check of
signoff/array.toml passed. The static sweep gave a figure in all 36 of its
runs, and its worst INL and DNL are those of section 4.1. The three planted
faults of copsteer were caught. fault_range_mirror failed row full_scale with
10.33 % at fast in the 2 mA range, fault_model_circuit failed it with 18.91 %
at slow in the 4 mA range, and fault_logic failed row logic_bench. In the
array configuration fault_layout was caught by LVS, which found the ports VBN
and VBC shorted.

R5 took 2064 s of wall time and 14,062 CPU seconds of its processes as
``times`` printed them (13,970 s user and 92 s system), of which the planted
faults of copsteer took 100 s of wall time. CI's budget is 10,000 CPU s, and
it is open in signoff/pending (doc/notes/ci-time.rst). So is the 300 s that
the budget gives a whole-DAC tone run, against which R5's 15 tone runs took
263 to 378 s of ngspice analysis time each.

8 Not characterized
===================

The items below have not been run, and no figure is given for them.

- Settling, glitch and bias kick in the 2 mA range.
- The transistor circuit on tones other than 5 and 21 in 64. Between and
  beyond them every spectral figure is the model's.
- Noise by any means other than the .noise estimate of section 4.5, and the
  noise density at any code other than 129.
- Two-tone intermodulation of the transistor circuit. The IMD3 of section 4.4
  is the model's.
