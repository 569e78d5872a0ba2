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
latched driver with a raised low level, so the switches stay saturated at the
slow corner. A wide-swing cascode range mirror biases the array from a 100 uA
reference current and holds each source at its VDSsat plus a margin. Every
analog device is an sg13_lv transistor, an rppd resistor or a MIM capacitor of
the kit.

The main figures are summarized in the table below, all from the run R1 of
section 7. Section 4 gives each one with its minimum, typical and maximum.

+---------------------------------------------------------+------------------+------------------+-----------+
| Parameter                                               | 2 mA range       | 4 mA range       | Source    |
+=========================================================+==================+==================+===========+
| Resolution, update rate                                 | 8 bits, 250 MS/s | 8 bits, 250 MS/s | design    |
+---------------------------------------------------------+------------------+------------------+-----------+
| Full-scale current, typical                             | 1.995 mA         | 3.986 mA         | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| Full-scale error, worst corner                          | 0.42 %           | 0.51 %           | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| INL, worst of the mismatch set                          | 0.40 LSB         | 0.30 LSB         | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| DNL, worst of the mismatch set                          | 0.27 LSB         | 0.20 LSB         | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| Settling to 0.5 LSB, worst corner                       | not run          | 1.11 ns          | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| SFDR, DEM on, worst tone up to 83 MHz                   | 65.6 dBc         | 65.7 dBc         | model     |
+---------------------------------------------------------+------------------+------------------+-----------+
| SNDR, worst tone up to 83 MHz                           | 48.8 dB          | 49.1 dB          | model     |
+---------------------------------------------------------+------------------+------------------+-----------+
| IMD3, two tones of -6 dBFS, worst pair up to 83 MHz     | -62.7 dBc        | -62.6 dBc        | model     |
+---------------------------------------------------------+------------------+------------------+-----------+
| Output noise density, worst corner                      | -149.9 dBc/Hz    | -155.5 dBc/Hz    | model     |
+---------------------------------------------------------+------------------+------------------+-----------+
| Excess spur on the 21-in-64 tone (82 MHz), worst corner | -66.3 dBc        | -69.7 dBc        | extracted |
+---------------------------------------------------------+------------------+------------------+-----------+
| Power of the analog circuit, typical                    | 3.08 mW          | 5.50 mW          | extracted |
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
| IREF           | analog input   | reference current of 100 uA, sourced into the pin from VDD |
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
together. The bias margins are also run at four crossed corners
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

The timing of the interface is given in the table below.

+------------------------------------------+--------+--------+--------+---------------+-------------------+
| Parameter                                | Min    | Typ    | Max    | Unit          | Source            |
+==========================================+========+========+========+===============+===================+
| Clock frequency                          |        | 250    |        | MHz           | design            |
+------------------------------------------+--------+--------+--------+---------------+-------------------+
| Latency, sampling edge of CLK to the     |        | 1.5    |        | clock periods | design            |
| falling edge that switches the cells     |        |        |        |               |                   |
+------------------------------------------+--------+--------+--------+---------------+-------------------+
| CLK falling edge to switch gate          | 0.252  | 0.325  | 0.427  | ns            | R1 settle,        |
| crossing, 4 mA                           |        |        |        |               | extracted array   |
+------------------------------------------+--------+--------+--------+---------------+-------------------+
| Least time from a latch closing to a     | 192    | 207    | 226    | ps            | R1 tone,          |
| change at its input                      |        |        |        |               | extracted array   |
+------------------------------------------+--------+--------+--------+---------------+-------------------+

4 Electrical characteristics
============================

Every figure below is from the run R1 of section 7 unless it names another.
R1 ran the drivers' earlier 0.55 uA bleed. The drivers now carry 70 uA bleeds,
which meet gate_settle and excess_spur_fu3 at every corner, and their figures
from single bench runs are in doc/notes/driver-low-level.rst, section 9, until
a CI run of the present circuit replaces R1.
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
largest. Both ranges are covered by the INL and DNL computed from the 19 cell
currents of the extracted array alone (bench cells of signoff/array.toml). INL
is an endpoint figure, and nothing is trimmed.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Full-scale current             | 2 mA   | 1.992   | 1.995   | 1.998   | mA    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 3.980   | 3.986   | 3.986   | mA    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Full-scale error against       | 2 mA   | 0.12    | 0.24    | 0.42    | %     | fullscale, extracted |
| nominal                        |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 0.35    | 0.35    | 0.51    | %     | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| INL, DC sweep, DEM off         | 2 mA   | 0.128   | 0.205   | 0.395   | LSB   | static, extracted    |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| DNL, DC sweep, DEM off         | 2 mA   | 0.072   | 0.161   | 0.266   | LSB   | static, extracted    |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| INL from the cell currents     | 2 mA   | 0.128   | 0.205   | 0.395   | LSB   | cells, extracted     |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 0.099   | 0.161   | 0.298   | LSB   | cells, extracted     |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| DNL from the cell currents     | 2 mA   | 0.072   | 0.162   | 0.266   | LSB   | cells, extracted     |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 0.059   | 0.123   | 0.201   | LSB   | cells, extracted     |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Output low level at full scale | 2 mA   | 1.086   | 1.150   | 1.214   | V     | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 1.032   | 1.100   | 1.169   | V     | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

The worst INL, 0.395 LSB, is slow sample 10 of the static sweep, and the worst
DNL, 0.266 LSB, is slow sample 3. The full-scale error is largest at the fast
corner in the 4 mA range (0.51 %), where the gate leakage of the VBC capacitor
takes the most of the reference current. The output low level is lowest at the
slow corner in the 4 mA range.

The static plot of section 5 shows slow sample 10, the worst INL of the set.
Its INL carries a sawtooth that repeats every 16 codes, which is the random
mismatch of the binary cells. In that sample they read B0 -2.61 %, B1 -0.69 %,
B2 +1.06 % and B3 +0.34 % against their weights in endpoint LSB, so every
step onto a code 16k + 4 or 16k + 12, where B2 takes over from B1 and B0,
gains 0.082 LSB, and the step onto code 2 gains 0.012 LSB. The bow and the
larger steps at multiples of 16, up to -0.184 LSB at code 128, are the unary
cells'. These cell figures were printed by R2 from the slow sweeps of R1.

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
| SFDR, 5-in-64 tone, DEM off    | 2 mA   | 54.92   | 54.95   | 54.96   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 54.91   | 54.91   | 54.93   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| SFDR, 5-in-64 tone, DEM on     | 4 mA   | 54.98   | 54.98   | 55.02   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Excess spur, 5-in-64, DEM off  | 2 mA   | -80.6   | -79.5   | -77.9   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | -81.4   | -80.7   | -79.9   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Excess spur, 5-in-64, DEM on   | 4 mA   | -76.3   | -76.3   | -75.9   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| SFDR, 21-in-64 tone, DEM off   | 2 mA   | 54.03   | 54.03   | 54.08   | dBc   | tone_fu3, extracted  |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 53.85   | 53.96   | 53.98   | dBc   | tone_fu3, extracted  |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Excess spur, 21-in-64, DEM off | 2 mA   | -70.7   | -67.1   | -66.3   | dBc   | tone_fu3, extracted  |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | -72.1   | -70.0   | -69.7   | dBc   | tone_fu3, extracted  |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Sample error after gain and    | 2 mA   | 0.0096  | 0.0110  | 0.0115  | LSB   | tone, extracted      |
| offset fit, DEM off            |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 0.0080  | 0.0084  | 0.0084  | LSB   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Settling to 0.5 LSB from the   | 4 mA   | 1.055   | 1.078   | 1.113   | ns    | settle, extracted    |
| CLK falling edge               |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Falling switch gate from its   | 4 mA   | 133.7   | 150.3   | 160.0   | mV    | settle, extracted    |
| low level 1 ns after the edge  |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Spread of the 19 cells' gate   | 4 mA   | 0.20    | 1.67    | 2.13    | ps    | settle, extracted    |
| crossings                      |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Peak VBN excursion after the   | 4 mA   | 50.0    | 50.0    | 54.8    | uV    | settle, extracted    |
| step                           |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Peak VBC excursion after the   | 4 mA   | 0.423   | 0.423   | 0.467   | mV    | settle, extracted    |
| step                           |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

Two of these figures miss the design's own limits and stand in
signoff/pending. A falling gate should be within 10 mV of its low level 1 ns
after the edge, and it is 150.3 mV off at typ and 133.7 mV at slow, because
the drivers' PMOS pull-downs stop near their threshold and a small bleed holds
the level, so a falling gate creeps for about 12 ns. A shared low level of low
impedance, and bleeds of 20 and 70 uA, were designed and withdrawn, because
they stopped the static DC sweep converging from point to point. The excess
spur of the 21-in-64 tone should be at most -70 dBc, and it reads up to -66.3
dBc (2 mA) and -69.7 dBc (4 mA), led by the image of the third harmonic, which
a faster low level lowers, so that it comes mostly from the same creeping
gate. The image of the second harmonic came from
the P side of each driver running 4 to 9 ps behind the N side; the second
inverter now has its own input inverter, and that image is gone
(doc/notes/driver-side-skew.rst). doc/notes/driver-low-level.rst records the
attempts on the low level. The 2 mA range has no step run.

4.3 Glitch impulse
------------------

The glitch impulse is the area of the largest lobe of the differential output
outside the band between its old and new levels, within the first period
after the edge. It is measured on the full-scale steps (0 to 255 and back) and
across the major carry (127 to 128 and back) in the 4 mA range, and the worse
direction is given. The figures are given in the table below, from the settle
bench of R1 at every corner.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Glitch impulse, full-scale     | 4 mA   | 1.58    | 2.39    | 3.34    | pV s  | settle, extracted    |
| step, worse direction          |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Glitch impulse, major carry,   | 4 mA   | 0.020   | 0.027   | 0.032   | pV s  | settle, extracted    |
| worse direction                |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

The full-scale glitch is mostly the switches' gate-drain feedthrough, which
scales with the code step and so adds no distortion. A glitch that depends on
the code, such as the carry's, gives odd harmonics of about 4 G f0 against the
full-scale tone for a glitch G at each crossing of mid-scale. The worst carry
glitch, 0.032 pV s at slow, is then about -80 dBc at 83 MHz, below the excess
spur of the 21-in-64 tone in section 4.2. The 2 mA range has no step run.

4.4 Spectral purity over frequency
----------------------------------

The spectral figures up to fu/3 come from the error model, on coherent full-
scale tones of 4096 samples with every odd prime cycle count from 3 to 1361
(0.18 to 83.1 MHz), under one fixed-seed mismatch draw of the units and with
thermal noise. IMD3 comes from two equal tones of -6 dBFS each on records of
the same length, with odd, coprime cycle counts 1.0 to 2.0 MHz apart and the
pair's centre stepped in 64 steps from 1.28 to 83.31 MHz. No third-order
product of a pair falls on DC, a tone or another product of second or third
order. IMD3 is the larger of the products at 2 f1 - f2 and 2 f2 - f1, folded
into the first Nyquist zone, against the weaker tone. Each figure in the table
below is the worst over those tones or pairs at one corner, and minimum,
typical and maximum are taken over the three corners.

+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit     | Bench, source     |
+================================+========+=========+=========+=========+==========+===================+
| SFDR, DEM on                   | 2 mA   | 65.61   | 65.93   | 66.07   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 65.67   | 66.02   | 66.26   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| SFDR, DEM off                  | 2 mA   | 63.15   | 63.49   | 63.73   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 65.80   | 66.13   | 66.35   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| SNDR, DEM on                   | 2 mA   | 48.78   | 49.01   | 49.14   | dB       | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 49.07   | 49.27   | 49.39   | dB       | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| DEM's gain, worst SFDR on less | 2 mA   | 2.34    | 2.44    | 2.46    | dB       | model             |
| off                            |        |         |         |         |          |                   |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | -0.12   | -0.10   | -0.09   | dB       | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Spur added by the cells'       | 2 mA   | -82.9   | -79.5   | -77.8   | dBc      | model             |
| timing skew                    |        |         |         |         |          |                   |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | -91.8   | -88.4   | -84.9   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| IMD3, DEM on                   | 2 mA   | -62.70  | -62.66  | -62.66  | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | -62.73  | -62.66  | -62.62  | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| IMD3, DEM off                  | 2 mA   | -63.53  | -63.27  | -62.90  | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | -64.12  | -63.90  | -63.60  | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+

Every level of the DEM tree is randomized, each single cell lit with chance
v/(2k + 1), so every unary cell is used n/15 of the time on average. DEM's
gain over both ranges (row model_dem_gain) is +2.34 dB at fast, +2.44 dB at
typ and +2.46 dB at slow. In the 2 mA range the worst spur with DEM off is the
code-dependent transient of the cells near fu/3 (80.5 MHz), which DEM spreads
into noise. In the 4 mA range the worst spur is one of the 8-bit code itself,
which DEM cannot lower, so its gain there is -0.1 dB
(doc/notes/dem-gain.rst). The skew spur is the largest spur of the model with
its measured switching instants less the same model with every cell at the
mean instant.

The codes of the tone pairs alone, through an ideal 8-bit converter, read
-63.12 dBc of IMD3 at worst (imd3_ideal_dbc). The model's worst IMD3 lies
between -64.12 and -62.62 dBc over the corners, ranges and settings of DEM,
within 0.5 dB of that level, so it is mostly set by the 8-bit code. With DEM
on the worst pair is centred at 76.8 MHz at every corner, and with DEM off at
50.8 MHz. IMD3 has not been run on the transistor circuit.

The model is compared with the transistors at typ on the 5-in-64 and
21-in-64 tones, DEM off, with no mismatch and no noise. The excess agreement
is the largest difference between model and transistors over the bins of the
excess error's spectrum that lie within 10 dB of the transistors' largest
spur (row excess_agreement, at most 3 dB). The comparison is given in the
table below.

+--------+-------+-------------+-------------+------------+-------------+-------------+---------------+
| Range  | Tone  | Model SFDR  | Transistor  | Difference | Model       | Transistor  | Excess        |
|        |       |             | SFDR        |            | excess spur | excess spur | agreement     |
+========+=======+=============+=============+============+=============+=============+===============+
| 2 mA   | 5/64  | 54.940 dBc  | 54.949 dBc  | 0.009 dB   | -77.1 dBc   | -79.5 dBc   | 2.20 dB,      |
|        |       |             |             |            |             |             | 4 bins        |
+--------+-------+-------------+-------------+------------+-------------+-------------+---------------+
| 2 mA   | 21/64 |             |             |            | -68.6 dBc   | -67.1 dBc   | 0.75 dB,      |
|        |       |             |             |            |             |             | 1 bin         |
+--------+-------+-------------+-------------+------------+-------------+-------------+---------------+
| 4 mA   | 5/64  | 54.942 dBc  | 54.912 dBc  | 0.030 dB   | -79.7 dBc   | -80.7 dBc   | 1.08 dB,      |
|        |       |             |             |            |             |             | 1 bin         |
+--------+-------+-------------+-------------+------------+-------------+-------------+---------------+
| 4 mA   | 21/64 |             |             |            | -70.7 dBc   | -70.0 dBc   | 0.12 dB,      |
|        |       |             |             |            |             |             | 1 bin         |
+--------+-------+-------------+-------------+------------+-------------+-------------+---------------+

The SFDR agrees within the 3 dB limit in both ranges, and the excess error's
spectrum within 2.2 dB on both tones.

4.5 Noise spectral density
--------------------------

The output noise density comes from a .noise run of the cells at code 129 in
the model's own block run at each corner, taken over 1 to 125 MHz on the
differential output. ngspice has no periodic noise analysis, so this is an
estimate of the switched circuit's noise. It is given against a full-scale
tone of the same range, whose peak is 255 I_unit R_L, beside the
quantization noise of an ideal 8-bit converter at 250 MS/s spread evenly over
the first Nyquist zone (6.02 x 8 + 1.76 dB below the tone over 125 MHz). The
figures are given in the table below.

+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit     | Bench, source     |
+================================+========+=========+=========+=========+==========+===================+
| Output noise density,          | 2 mA   | 0.948   | 1.007   | 1.033   | nV/rtHz  | model block run,  |
| differential                   |        |         |         |         |          | R1                |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 1.004   | 1.056   | 1.075   | nV/rtHz  | model block run,  |
|                                |        |         |         |         |          | R1                |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Output noise density against a | 2 mA   | -152.1  | -150.9  | -149.9  | dBc/Hz   | model block run,  |
| full-scale tone                |        |         |         |         |          | R1                |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | -157.6  | -156.5  | -155.5  | dBc/Hz   | model block run,  |
|                                |        |         |         |         |          | R1                |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Quantization noise of an ideal | both   |         | -130.9  |         | dBc/Hz   | computed          |
| 8-bit converter                |        |         |         |         |          |                   |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+

The circuit's noise lies 19.0 to 26.7 dB below the quantization noise, so it
costs less than 0.1 dB of SNDR. It is highest against the tone in the 2 mA
range at fast, where the tone is smallest.

4.6 Power
---------

The supply power of the analog circuit is measured during the 5-in-64 tone,
from VDD, VDDOP and VDDON together, so it includes the full-scale current
drawn through the terminations (4.8 mW in the 4 mA range at 1.20 V). The logic
draws no current in ngspice, so its power is taken from the flow. The figures
are given in the table below.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Analog circuit, DEM off        | 2 mA   | 2.91    | 3.08    | 3.28    | mW    | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 5.20    | 5.50    | 5.81    | mW    | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Analog circuit, DEM on         | 4 mA   | 5.28    | 5.58    | 5.91    | mW    | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Logic, typical library (1.20   | both   |         | 2.22    |         | mW    | flow, routed logic   |
| V, 25 C), input activity 0.5   |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

4.7 Bias loop and margins
-------------------------

The range mirror's loop is measured with the loop broken at VBN without moving
the operating point, and copsteer_array as the gate load. The margins are VDS
less the model's VDSsat (PSP's vdss) at full scale, of the unit source and
cascode and of the reference source and cascode in copsteer_bias. The figures
at the three corners are given in the table below.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Phase margin                   | 2 mA   | 69.2    | 69.7    | 69.7    | deg   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 76.4    | 76.7    | 77.0    | deg   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Unity-gain frequency           | 2 mA   | 7.79    | 9.16    | 11.12   | MHz   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 6.39    | 7.50    | 9.15    | MHz   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Unit source margin             | 2 mA   | 164     | 176     | 190     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 125     | 130     | 139     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Unit cascode margin            | 2 mA   | 232     | 294     | 356     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 187     | 244     | 300     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Reference source margin        | 2 mA   | 163     | 172     | 177     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 124     | 128     | 130     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Reference cascode margin       | 2 mA   | 104     | 197     | 213     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 113     | 185     | 185     | mV    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

The limits are 100 mV on the unit source and 50 mV on every other margin, and
all are met at every corner. IREF comes from outside, so no block is
self-biased.

The same margins at the four crossed corners of doc/crossings.rst are given
in the table below, from R4, with the least and greatest over the crossings
and the crossing of the least.

+--------------------------------+--------+---------+---------+---------------------+-------+--------+
| Parameter                      | Range  | Min     | Max     | Crossing of the min | Unit  | Limit  |
+================================+========+=========+=========+=====================+=======+========+
| Unit source margin             | 2 mA   | 152     | 216     | slow_bcs            | mV    | 100    |
+--------------------------------+--------+---------+---------+---------------------+-------+--------+
|                                | 4 mA   | 113     | 168     | slow_bcs            | mV    | 100    |
+--------------------------------+--------+---------+---------+---------------------+-------+--------+
| Unit cascode margin            | 2 mA   | 219     | 343     | fast_hot_low        | mV    | 50     |
+--------------------------------+--------+---------+---------+---------------------+-------+--------+
|                                | 4 mA   | 160     | 287     | fast_hot_low        | mV    | 50     |
+--------------------------------+--------+---------+---------+---------------------+-------+--------+
| Reference source margin        | 2 mA   | 151     | 209     | slow_bcs            | mV    | 50     |
+--------------------------------+--------+---------+---------+---------------------+-------+--------+
|                                | 4 mA   | 112     | 164     | slow_bcs            | mV    | 50     |
+--------------------------------+--------+---------+---------+---------------------+-------+--------+
| Reference cascode margin       | 2 mA   | 94      | 224     | fast_hot_low        | mV    | 50     |
+--------------------------------+--------+---------+---------+---------------------+-------+--------+
|                                | 4 mA   | 86      | 183     | fast_hot_low        | mV    | 50     |
+--------------------------------+--------+---------+---------+---------------------+-------+--------+

Every margin is met at every crossing. The least room over a limit is the
unit source's, 113 mV against 100 mV at slow_bcs in the 4 mA range, and the
least margin is the reference cascode's, 86 mV against 50 mV at fast_hot_low
in the 4 mA range.

4.8 Start-up and range change
-----------------------------

The startup bench ramps the supply from 0 in 100 ns with the code at full
scale in the 4 mA range, and then toggles RANGE both ways. Overshoot is the
peak full-scale current over its final value, and settling counts to 0.5 LSB
of the final or new range, staying there. The figures are given in the table
below, from R1 at every corner.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Full-scale overshoot at power- | 4 mA   | 0.000   | 0.002   | 0.002   | %     | startup, extracted   |
| up                             |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Start-up settling from the     | 4 mA   | 663     | 769     | 854     | ns    | startup, extracted   |
| start of the ramp              |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Range change settling, worse   | both   | 294     | 371     | 414     | ns    | startup, extracted   |
| direction                      |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

The limits are 10 % of overshoot and 1 us of range settling, and both are met
at every corner. The slower range change is from 4 mA to 2 mA. The bench also
fails a run whose settled level in any window is more than 3 % from its
range's nominal, or whose RANGE change does not halve or double the full
scale within 3 %. Both rows are now run in both ranges, and R1 ran them in
the 4 mA range only.

5 Typical performance curves
============================

The plots below are made by ``make plots RUNS=... RUN_NAME=...``
(scripts/plot_datasheet.py) from the run folders of signoff, and each names
its run in its title. Every plot but the layout is from R1, made by R2. The
layout plot is made by ``make layout-image`` (R3) from the GDS of
layout/copsteer_array.tcl.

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

   Output noise density against a full-scale tone of the same range at each
   corner, from the model's block runs on the extracted array, beside the
   quantization noise of an ideal 8-bit converter at 250 MS/s.

.. figure:: static_linearity.png

   INL and DNL of the sample with the worst INL over every corner and sample
   of the runs read, from the DC sweep on the extracted array. In R1 this is
   slow sample 10, 2 mA.

.. figure:: settling_step.png

   Rising full-scale step at the slow corner, 4 mA, DEM off, on the extracted
   array, and its approach to the 0.5 LSB band.

.. figure:: copsteer_array.png

   Layout of copsteer_array, 255 units on a 16 x 16 grid in a ring of dummies.

6 Logic, layout and block areas
===============================

The DEM logic is placed and routed by the kit's stock OpenROAD flow and timed
on the routed database at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40
C) standard-cell libraries, with a 5 % derate. The array is the one drawn
block. The area of the bias block is the sum of its devices' areas (gate area
of each transistor, plate area of each capacitor), printed by the fullscale
bench, since it is not drawn. The areas are given in the table below.

+----------------------------------------+---------+---------+---------+-------+----------------------------------+
| Figure                                 | Min     | Typ     | Max     | Unit  | Bench, source                    |
+========================================+=========+=========+=========+=======+==================================+
| Bias block, decoupling included        | 2795    | 2795    | 2795    | um2   | fullscale, device sum, R1        |
+----------------------------------------+---------+---------+---------+-------+----------------------------------+
| Logic, placed cells                    |         | 9495    |         | um2   | flow, routed logic, R1           |
+----------------------------------------+---------+---------+---------+-------+----------------------------------+
| Array, dummies included                |         | 32410   |         | um2   | array configuration, layout, R1  |
+----------------------------------------+---------+---------+---------+-------+----------------------------------+

The bias block's area is the same at every corner, as it is a sum of device
sizes. The flow runs once, so the logic's area has no minimum or maximum. Its
power, from the same run at the typical library, is given in section 4.6. The
timing and checks of the logic and the array are given in the table below.

+-----------------------------------------------+--------------------------------+--------------------------------+
| Figure                                        | Value                          | Source                         |
+===============================================+================================+================================+
| Routing violations                            | 0                              | flow, routed logic, R1         |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Setup and hold slack, slow library            | 0.334 ns, 0.126 ns             | flow, routed logic, R1         |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Setup and hold slack, fast library            | 1.206 ns, 0.097 ns             | flow, routed logic, R1         |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Failed checks of the logic's testbenches in   | 0                              | logic, RTL, R1                 |
| Icarus                                        |                                |                                |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Array DRC and LVS                             | no violation, 648 devices and  | array configuration, layout,   |
|                                               | 22 ports match                 | R1                             |
+-----------------------------------------------+--------------------------------+--------------------------------+

The bias block, switches, drivers and terminations are not drawn yet, so no
area of the whole macro is given.

7 Runs
======

The runs behind the figures are listed in the table below.

+------+--------------------------------------------------+------------------+--------------------------+
| Run  | Command                                          | Date             | Result                   |
+======+==================================================+==================+==========================+
| R1   | bash .ci/run in a clean clone of commit e66bdc4  | 2026-12-23,      | see the README, section  |
|      | with an empty HOME, which runs make test,        | 10:35 to 11:04   | 2                        |
|      | signoff run signoff/array.toml and signoff run   | UTC              |                          |
|      | signoff/copsteer.toml                            |                  |                          |
+------+--------------------------------------------------+------------------+--------------------------+
| R2   | make plots RUNS=<folder of R1> RUN_NAME=R1, with | 2026-12-23       | every plot but the       |
|      | the folder build/signoff/copsteer of R1's clone  |                  | layout                   |
+------+--------------------------------------------------+------------------+--------------------------+
| R3   | make layout-image                                | 2026-12-22       | the layout plot          |
+------+--------------------------------------------------+------------------+--------------------------+
| R4   | signoff sim benches/crossings.toml fullscale     | 2026-12-23,      | the margins at the       |
|      | --corner                                         | 06:21 UTC        | crossings, on the        |
|      | slow_cold,fast_hot_low,fast_wcs,slow_bcs --at    |                  | extracted array, with    |
|      | hi=0,1 -j 2, on the circuit of R1                |                  | the circuit of R1        |
+------+--------------------------------------------------+------------------+--------------------------+

8 Not characterized
===================

The items below have not been run, and no figure is given for them.

- Settling, glitch and bias kick in the 2 mA range.
- The transistor circuit on tones other than 5 and 21 in 64. Between and
  beyond them every spectral figure is the model's.
- Noise by any means other than the .noise estimate of section 4.5.
- Two-tone intermodulation of the transistor circuit. The IMD3 of section 4.4
  is the model's.
