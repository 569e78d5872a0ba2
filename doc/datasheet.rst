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
through partial-randomization dynamic element matching (DEM), and the four
LSBs steer binary cells of 1, 2, 4 and 8 units. Every unit is a cascoded NMOS
current source in a common-centroid array of 255 units inside a ring of
dummies. Each cell's current is steered by an NMOS switch pair, driven by a
latched driver with a raised low level, so the switches stay saturated at the
slow corner. A cascode range mirror biases the array from a 100 uA reference
current. Every analog device is an sg13_lv transistor, an rppd resistor or a
MIM capacitor of the kit.

The main figures are summarized in the table below, all from the run R1 of
section 7. Section 4 gives each one with its minimum, typical and maximum.

+---------------------------------------+------------------+------------------+-----------+
| Parameter                             | 2 mA range       | 4 mA range       | Source    |
+=======================================+==================+==================+===========+
| Resolution, update rate               | 8 bits, 250 MS/s | 8 bits, 250 MS/s | design    |
+---------------------------------------+------------------+------------------+-----------+
| Full-scale current, typical           | 2.012 mA         | 4.008 mA         | extracted |
+---------------------------------------+------------------+------------------+-----------+
| Full-scale error, worst corner        | 1.36 %           | 0.66 %           | extracted |
+---------------------------------------+------------------+------------------+-----------+
| INL, worst of the mismatch set        | 0.39 LSB         | 0.30 LSB         | extracted |
+---------------------------------------+------------------+------------------+-----------+
| DNL, worst of the mismatch set        | 0.33 LSB         | 0.25 LSB         | extracted |
+---------------------------------------+------------------+------------------+-----------+
| Settling to 0.5 LSB, worst corner     | not run          | 1.13 ns          | extracted |
+---------------------------------------+------------------+------------------+-----------+
| SFDR, DEM on, worst tone up to 83 MHz | 62.3 dBc         | 64.3 dBc         | model     |
+---------------------------------------+------------------+------------------+-----------+
| SNDR, worst tone up to 83 MHz         | 48.6 dB          | 48.9 dB          | model     |
+---------------------------------------+------------------+------------------+-----------+
| Power of the analog circuit, typical  | 3.00 mW          | 5.44 mW          | extracted |
+---------------------------------------+------------------+------------------+-----------+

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
together.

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
| CLK falling edge to switch gate          | 0.252  | 0.328  | 0.432  | ns            | R1 settle,        |
| crossing, 4 mA                           |        |        |        |               | extracted array   |
+------------------------------------------+--------+--------+--------+---------------+-------------------+
| Least time from a latch closing to a     | 182    | 193    | 211    | ps            | R1 tone,          |
| change at its input                      |        |        |        |               | extracted array   |
+------------------------------------------+--------+--------+--------+---------------+-------------------+

4 Electrical characteristics
============================

Every figure below is from the run R1 of section 7 unless it names another.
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
currents of the extracted array alone (bench cells of signoff/array.toml),
which read within 0.001 LSB of the full sweep in the 2 mA range. INL is an
endpoint figure, and nothing is trimmed.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Full-scale current             | 2 mA   | 2.003   | 2.012   | 2.027   | mA    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 3.995   | 4.008   | 4.026   | mA    | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Full-scale error against       | 2 mA   | 0.14    | 0.59    | 1.36    | %     | fullscale, extracted |
| nominal                        |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 0.13    | 0.20    | 0.66    | %     | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| LSB current, over the mismatch | 2 mA   | 7.78    | 7.90    | 8.01    | uA    | cells, extracted     |
| set                            |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 15.56   | 15.76   | 15.95   | uA    | cells, extracted     |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| INL, DC sweep, DEM off         | 2 mA   | 0.127   | 0.233   | 0.390   | LSB   | static, extracted    |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| DNL, DC sweep, DEM off         | 2 mA   | 0.096   | 0.173   | 0.329   | LSB   | static, extracted    |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| INL from the cell currents     | 2 mA   | 0.127   | 0.234   | 0.391   | LSB   | cells, extracted     |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 0.092   | 0.179   | 0.301   | LSB   | cells, extracted     |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| DNL from the cell currents     | 2 mA   | 0.096   | 0.173   | 0.329   | LSB   | cells, extracted     |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 0.069   | 0.132   | 0.252   | LSB   | cells, extracted     |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Output low level at full scale | 2 mA   | 1.086   | 1.150   | 1.214   | V     | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 1.032   | 1.100   | 1.168   | V     | fullscale, extracted |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

The worst INL, 0.390 LSB, is mismatch sample 7 at the slow corner, and the
worst DNL, 0.329 LSB, is sample 9 at the same corner. The full-scale error is
largest at the fast corner in the 2 mA range, where the reference cascode of
copsteer_bias has the least headroom. The output low level is lowest at the
slow corner in the 4 mA range, where the cells keep 1.03 V of headroom.

4.2 Dynamic characteristics
---------------------------

The tone figures come from the whole DAC on a coherent tone of 5 cycles in 64
samples (19.53 MHz), full scale, measured from DC to fs/2 with no window. On
these 64 codes an ideal 8-bit converter reads 54.92 dBc, so the SFDR of this
tone shows only that the circuit adds nothing above that floor. The excess
spur is the largest spur of the difference between the output and an ideal
zero-order hold of the codes after a fitted gain, offset and delay, which
shows what the circuit adds. The step figures come from full-scale steps in
the 4 mA range. The figures are given in the table below.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| SFDR, 5-in-64 tone, DEM off    | 2 mA   | 54.92   | 54.93   | 54.93   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 54.94   | 54.94   | 54.94   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| SFDR, 5-in-64 tone, DEM on     | 4 mA   | 54.92   | 54.93   | 54.94   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Excess spur, DEM off           | 2 mA   | -78.7   | -74.6   | -74.6   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | -81.1   | -80.7   | -80.2   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Excess spur, DEM on            | 4 mA   | -76.1   | -73.7   | -73.1   | dBc   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Sample error after gain and    | 2 mA   | 0.0078  | 0.0094  | 0.0104  | LSB   | tone, extracted      |
| offset fit, DEM off            |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 0.0055  | 0.0062  | 0.0074  | LSB   | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Settling to 0.5 LSB from the   | 4 mA   | 1.054   | 1.086   | 1.129   | ns    | settle, extracted    |
| CLK falling edge               |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Spread of the 19 cells' gate   | 4 mA   | 0.62    | 1.63    | 2.17    | ps    | settle, extracted    |
| crossings                      |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Peak VBN excursion after the   | 4 mA   | 34.1    | 36.1    | 49.6    | uV    | settle, extracted    |
| step                           |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Peak VBC excursion after the   | 4 mA   | 0.604   | 0.619   | 0.706   | mV    | settle, extracted    |
| step                           |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

Settling is slowest at the slow corner and the bias kick is largest at the
fast corner. The 2 mA range has no step run.

4.3 Spectral purity over frequency
----------------------------------

The spectral figures up to fu/3 come from the error model, on coherent full-
scale tones of 4096 samples with every odd prime cycle count from 3 to 1361
(0.18 to 83.1 MHz), under one fixed-seed mismatch draw of the units and with
thermal noise. Each figure in the table below is the worst over those tones at
one corner, and minimum, typical and maximum are taken over the three corners.

+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit     | Bench, source     |
+================================+========+=========+=========+=========+==========+===================+
| SFDR, DEM on                   | 2 mA   | 62.27   | 63.97   | 65.29   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 64.30   | 65.94   | 66.24   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| SFDR, DEM off                  | 2 mA   | 64.79   | 66.22   | 66.39   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 65.84   | 66.21   | 66.47   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| SNDR, DEM on and off           | 2 mA   | 48.61   | 48.98   | 49.22   | dB       | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 48.94   | 49.22   | 49.41   | dB       | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Spur added by the cells'       | 2 mA   | -85.9   | -68.1   | -65.1   | dBc      | model             |
| timing skew                    |        |         |         |         |          |                   |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | -82.0   | -72.5   | -68.9   | dBc      | model             |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
| Output noise density,          | 2 mA   | 0.950   | 1.007   | 1.032   | nV/rtHz  | model block run   |
| differential                   |        |         |         |         |          |                   |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+
|                                | 4 mA   | 1.006   | 1.056   | 1.073   | nV/rtHz  | model block run   |
+--------------------------------+--------+---------+---------+---------+----------+-------------------+

The worst SFDR and SNDR are at the slow corner in the 2 mA range. Note that
under this mismatch draw DEM lowers the worst SFDR, by 0.2 to 2.5 dB at the
six combinations of corner and range. The skew spur is the largest spur of the
model with its measured switching instants less the same model with every cell
at the mean instant. Over the sweep it exceeds a quarter of the -62 dBc
circuit spur budget (about -74 dBc) at typ and slow in both ranges. On the
5-in-64 tone it reads -79.3 dBc (2 mA) and -83.9 dBc (4 mA) at typ.

The noise density is an estimate. ngspice has no periodic noise analysis, so
it comes from a .noise run of the cells at code 129 over 1 to 125 MHz. Against
a full-scale sine at typ it is -151.0 dBc/Hz in the 2 mA range and -156.5
dBc/Hz in the 4 mA range, more than 20 dB below the quantization floor of an
ideal 8-bit converter at 250 MS/s (-130.9 dBc/Hz). These three dBc/Hz values
are computed from the figures of the table and the full-scale currents of
section 4.1, not printed by a bench.

The model is compared with the transistors at typ on the 5-in-64 tone, DEM
off, with no mismatch and no noise. The comparison is given in the table
below.

+--------+-------------+-------------+------------+------------+-------------+------------+
| Range  | Model SFDR  | Transistor  | Difference | Model      | Transistor  | Difference |
|        |             | SFDR        |            | excess     | excess spur |            |
|        |             |             |            | spur       |             |            |
+========+=============+=============+============+============+=============+============+
| 2 mA   | 54.917 dBc  | 54.930 dBc  | 0.014 dB   | -79.3 dBc  | -74.6 dBc   | 4.8 dB     |
+--------+-------------+-------------+------------+------------+-------------+------------+
| 4 mA   | 54.916 dBc  | 54.943 dBc  | 0.027 dB   | -83.9 dBc  | -80.7 dBc   | 3.2 dB     |
+--------+-------------+-------------+------------+------------+-------------+------------+

The SFDR agrees within the 3 dB limit in both ranges. The excess spur, which
no limit bounds, is read 3.2 to 4.8 dB lower by the model than by the
transistors.

4.4 Power
---------

The supply power of the analog circuit is measured during the 5-in-64 tone,
from VDD, VDDOP and VDDON together, so it includes the full-scale current
drawn through the terminations (4.8 mW in the 4 mA range at 1.20 V). The logic
draws no current in ngspice, so its power is taken from the flow. The figures
are given in the table below.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Analog circuit, DEM off        | 2 mA   | 2.82    | 3.00    | 3.21    | mW    | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 5.13    | 5.44    | 5.78    | mW    | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Analog circuit, DEM on         | 4 mA   | 5.19    | 5.51    | 5.86    | mW    | tone, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Logic, typical library (1.20   | both   |         | 1.20    |         | mW    | flow, routed logic   |
| V, 25 C), input activity 0.5   |        |         |         |         |       |                      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

4.5 Bias loop
-------------

The range mirror closes one loop through VBN. Its loop gain is measured with
the loop broken at VBN without moving the operating point, and copsteer_array
as the gate load. The figures are given in the table below.

+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Parameter                      | Range  | Min     | Typ     | Max     | Unit  | Bench, source        |
+================================+========+=========+=========+=========+=======+======================+
| Phase margin                   | 2 mA   | 88.3    | 88.6    | 88.7    | deg   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 87.1    | 88.1    | 88.4    | deg   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Unity-gain frequency           | 2 mA   | 3.83    | 4.45    | 5.12    | MHz   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 2.82    | 3.30    | 3.77    | MHz   | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
| Loop gain at 1 kHz             | 2 mA   | 40.4    | 47.3    | 51.2    | dB    | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+
|                                | 4 mA   | 42.0    | 49.0    | 51.6    | dB    | loop, extracted      |
+--------------------------------+--------+---------+---------+---------+-------+----------------------+

The smallest phase margin is at the fast corner in the 4 mA range. IREF comes
from outside, so no block is self-biased.

5 Typical performance curves
============================

The plots below are made by ``make plots RUNS=build/signoff/copsteer``
(scripts/plot_datasheet.py) from the run folder of R1. The layout plot is made
by ``make layout-image`` from the GDS of layout/copsteer_array.tcl.

.. figure:: tone_spectrum.png

   Spectrum of the 5-in-64 tone at typ, DEM off, in both ranges. Dots are the
   transistors with the extracted array, crosses the model.

.. figure:: model_sweep.png

   Model SFDR and SNDR against output frequency at typ, 4096-sample tones,
   DEM on and off, both ranges, under the fixed-seed mismatch draw.

.. figure:: static_linearity.png

   INL and DNL of the worst sample of the mismatch set (slow corner, sample 7,
   2 mA, DEM off), from the DC sweep on the extracted array.

.. figure:: settling_step.png

   Rising full-scale step at the slow corner, 4 mA, DEM off, on the extracted
   array, and its approach to the 0.5 LSB band.

.. figure:: copsteer_array.png

   Layout of copsteer_array, 255 units on a 16 x 16 grid in a ring of dummies.

6 Logic and layout
==================

The DEM logic is placed and routed by the kit's stock OpenROAD flow and timed
on the routed database at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40
C) standard-cell libraries, with a 5 % derate. The array is the one drawn
block. The figures of both are given in the table below.

+-----------------------------------------------+--------------------------------+--------------------------------+
| Figure                                        | Value                          | Source                         |
+===============================================+================================+================================+
| Logic area, placed cells                      | 4453 um2                       | flow, routed logic             |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Logic cells                                   | 293                            | flow, routed logic             |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Routing violations                            | 0                              | flow, routed logic             |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Setup and hold slack, slow library            | 0.906 ns, 0.147 ns             | flow, routed logic             |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Setup and hold slack, fast library            | 1.330 ns, 0.108 ns             | flow, routed logic             |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Failed checks of the logic's testbenches in   | 0 of 8192                      | logic, RTL                     |
| Icarus                                        |                                |                                |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Unknown outputs after reset                   | 0                              | logic, RTL                     |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Array area, dummies included                  | 32410 um2                      | array configuration, layout    |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Array DRC and LVS                             | no violation, 648 devices and  | array configuration, layout    |
|                                               | 22 ports match                 |                                |
+-----------------------------------------------+--------------------------------+--------------------------------+
| Array wiring capacitance                      | 7546 fF                        | array configuration,           |
|                                               |                                | extraction                     |
+-----------------------------------------------+--------------------------------+--------------------------------+

The bias block, switches, drivers and terminations are not drawn yet, so no
area of the whole macro is given.

7 Runs
======

The runs behind the figures are listed in the table below.

+------+--------------------------------------------------+------------------+--------------------------+
| Run  | Command                                          | Date             | Result                   |
+======+==================================================+==================+==========================+
| R1   | bash .ci/run in a clean clone of commit 359f33f  | 2026-12-22,      | SIGNOFF PASS on both     |
|      | with an empty HOME, which runs make test,        | 16:22 to 16:48   | configurations           |
|      | signoff run signoff/copsteer.toml and signoff    | UTC              |                          |
|      | run signoff/array.toml                           |                  |                          |
+------+--------------------------------------------------+------------------+--------------------------+
| R2   | make plots RUNS=build/signoff/copsteer in the    | 2026-12-22       | the four plots of        |
|      | folder of R1                                     |                  | section 5 but the layout |
+------+--------------------------------------------------+------------------+--------------------------+
| R3   | make layout-image                                | 2026-12-22       | the layout plot, byte    |
|      |                                                  |                  | for byte the same as the |
|      |                                                  |                  | one committed before     |
+------+--------------------------------------------------+------------------+--------------------------+

8 Not characterized
===================

The items below have not been run, and no figure is given for them.

- Glitch impulse on the full-scale step and at the major carry.
- Power-up with a supply ramp, and settling after a change of RANGE.
- The transistor circuit on a tone near fu/3. Above 19.53 MHz every spectral
  figure is the model's.
- Settling and bias kick in the 2 mA range.
- Noise by any means other than the .noise estimate of section 4.3.
- Two-tone intermodulation.
