.. ------------------------------------------------------------------------------
.. crossings.rst  block benches at the crossed corners
.. ------------------------------------------------------------------------------

==========================
copsteer crossed corners
==========================

1 Corners
=========

The locked corners move process, supply, temperature and the passives
together. The crossings below are four of the combinations that the
specification's ranges allow, and each block's shortest testbench is run once
at each of them, outside CI. The slow and cold crossing is the locked slow
corner. At slow process, 1.14 V and 85 C, a combination that the ranges also
allow and that is not among the four, the trim amplifier saturates, so MIDA -
MIDT leaves its band and the unit and reference cascodes lose their
saturation margins in the 4 mA range (signoff/pending,
doc/notes/trim-saturation-slow-hot.rst). The passives are the kit's rppd, MIM
and estimated wire capacitors (cap_cpara), which follow the res and cap
corners.

+--------------+---------+--------+-------+--------------+
| Crossing     | Process | Supply | Temp. | rppd and MIM |
+==============+=========+========+=======+==============+
| slow_cold    | ss      | 1.14 V | -40 C | wcs          |
+--------------+---------+--------+-------+--------------+
| fast_hot_low | ff      | 1.14 V | 85 C  | bcs          |
+--------------+---------+--------+-------+--------------+
| fast_wcs     | ff      | 1.26 V | 85 C  | wcs          |
+--------------+---------+--------+-------+--------------+
| slow_bcs     | ss      | 1.14 V | -40 C | bcs          |
+--------------+---------+--------+-------+--------------+

The corners and rows are in benches/crossings.toml, which lies outside
signoff/ so that CI does not run it, and `make crossings` runs it. The
testbenches and the blocks that each one holds are listed below.

+-----------------------------------+-------------------------------------------------+
| Testbench                         | Blocks                                          |
+===================================+=================================================+
| benches/block/array_dc.sp         | copsteer_bias, copsteer_array                   |
+-----------------------------------+-------------------------------------------------+
| benches/block/unit_ac.sp          | copsteer_bias, the copsteer_array unit          |
+-----------------------------------+-------------------------------------------------+
| benches/block/driver_switch.sp    | copsteer_driver, copsteer_switch, copsteer_term |
+-----------------------------------+-------------------------------------------------+
| benches/block/kick.sp             | all five, as copsteer_core, no logic            |
+-----------------------------------+-------------------------------------------------+
| benches/fullscale.sp, both ranges | all five, as copsteer_core                      |
+-----------------------------------+-------------------------------------------------+
| benches/loop.sp, both ranges      | copsteer_bias, copsteer_array                   |
+-----------------------------------+-------------------------------------------------+

2 Results
=========

2.1 Regulated bias with its trim
--------------------------------

The table below is from the runs R7 of the datasheet, `signoff sim
benches/crossings.toml fullscale --corner NAME --at hi=N` and `signoff sim
benches/crossings.toml loop --corner NAME --at hi=N`, made one crossing and
one range at a time on 2026-12-23 and 2026-12-24 on the circuit of commit
088149e, with the full-scale bench of that commit. The circuit is the same in
the CI run R5 (commit c3b80b4), which changed only the static and full-scale
benches. The runs hold copsteer_bias with its regulation trim
(doc/notes/bias-regulation-gain.rst), from its schematic, and the extracted
array. The limits are the project's rows full_scale_budget and mid_error and
the locked bias_stability. R5 met them at the locked corners, with a
full-scale error of at most 0.61 %, MIDA - MIDT from -0.35 mV to +0.70 mV
and a phase margin of at least 63.8 deg. In R7 MIDA - MIDT and both phase
margins are met at each of the four crossings. The full-scale error reads
0.79 % at fast_hot_low in the 4 mA range, over the bias's own 0.7 %, as it did
before the trim. The current lost from the IREF pin there is broken down in
the note, and signoff/pending holds the figure.

+-------------------------------------+---------+-----------+--------------+----------+----------+
| Figure                              | Limit   | slow_cold | fast_hot_low | fast_wcs | slow_bcs |
+=====================================+=========+===========+==============+==========+==========+
| full-scale error, 2 mA              | 0.7 %   | 0.43 %    | 0.38 %       | 0.27 %   | 0.39 %   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| full-scale error, 4 mA              | 0.7 %   | 0.53 %    | 0.79 %       | 0.70 %   | 0.47 %   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| MIDA - MIDT, 2 mA                   | 5 mV    | +0.70 mV  | +1.76 mV     | -0.43 mV | +1.18 mV |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| MIDA - MIDT, 4 mA                   | 5 mV    | +0.33 mV  | +1.32 mV     | -0.66 mV | +0.65 mV |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| phase margin at VBN, 2 mA           | 60 deg  | 64.6 deg  | 65.5 deg     | 63.1 deg | 66.1 deg |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| phase margin at VBN, 4 mA           | 60 deg  | 71.4 deg  | 72.1 deg     | 69.7 deg | 71.4 deg |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| phase margin at the reference       | 60 deg  | 92.6 deg  | 93.3 deg     | 93.2 deg | 91.5 deg |
| sources' gates, 2 mA                |         |           |              |          |          |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| the same, 4 mA                      | 60 deg  | 88.2 deg  | 88.7 deg     | 89.1 deg | 86.9 deg |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| reference cascode margin, 2 mA      | 50 mV   | 210 mV    | 95 mV        | 106 mV   | 227 mV   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| reference cascode margin, 4 mA      | 50 mV   | 162 mV    | 86 mV        | 111 mV   | 178 mV   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| unit source margin, 4 mA            | 100 mV  | 136 mV    | 169 mV       | 180 mV   | 118 mV   |
+-------------------------------------+---------+-----------+--------------+----------+----------+

The full-scale error at fast_wcs in the 4 mA range reads 0.696 % in R7,
within the budget by 0.004 %.

2.2 Wide-swing bias
-------------------

The table below is from `signoff sim benches/crossings.toml fullscale loop
--corner slow_cold,fast_hot_low,fast_wcs,slow_bcs --at hi=0,1` on
2026-12-22, on the wide-swing copsteer_bias with its 2400 um2 VBC capacitor
and the extracted array. The margins are
VDS less the model's VDSsat (PSP's vdss) at full scale, and their limits are
the project's rows src_margin, cas_margin, ref_src_margin and ref_cas_margin,
which CI holds at the locked corners. Every margin and every phase margin is
met at every crossing. The full-scale error reads 0.79% at fast_hot_low in the
4 mA range, which is inside the specification's 3% but over the bias's own
budget of 0.7% (row full_scale_budget, judged at the locked corners only).

+-------------------------------------+---------+-----------+--------------+----------+----------+
| Figure                              | Limit   | slow_cold | fast_hot_low | fast_wcs | slow_bcs |
+=====================================+=========+===========+==============+==========+==========+
| full-scale error, 2 mA              | 3 %     | 0.42 %    | 0.40 %       | 0.17 %   | 0.39 %   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| full-scale error, 4 mA              | 3 %     | 0.49 %    | 0.79 %       | 0.56 %   | 0.45 %   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| unit source margin, 2 mA            | 100 mV  | 164 mV    | 216 mV       | 202 mV   | 152 mV   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| unit source margin, 4 mA            | 100 mV  | 125 mV    | 168 mV       | 151 mV   | 113 mV   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| unit cascode margin, 2 mA           | 50 mV   | 232 mV    | 219 mV       | 344 mV   | 245 mV   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| unit cascode margin, 4 mA           | 50 mV   | 187 mV    | 160 mV       | 287 mV   | 200 mV   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| reference source margin, 2 mA       | 50 mV   | 163 mV    | 209 mV       | 190 mV   | 151 mV   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| reference source margin, 4 mA       | 50 mV   | 124 mV    | 164 mV       | 142 mV   | 112 mV   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| reference cascode margin, 2 mA      | 50 mV   | 213 mV    | 94 mV        | 105 mV   | 224 mV   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| reference cascode margin, 4 mA      | 50 mV   | 172 mV    | 86 mV        | 112 mV   | 183 mV   |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| loop phase margin, 2 mA             | 60 deg  | 69.5 deg  | 70.8 deg     | 67.8 deg | 71.4 deg |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| loop phase margin, 4 mA             | 60 deg  | 77.0 deg  | 77.8 deg     | 75.9 deg | 77.6 deg |
+-------------------------------------+---------+-----------+--------------+----------+----------+
| output low level, 4 mA              |         | 1.032 V   | 1.049 V      | 1.152 V  | 1.049 V  |
+-------------------------------------+---------+-----------+--------------+----------+----------+

2.3 First bias
--------------

Every figure below is from one run of `make crossings` on 2026-12-22, with
copsteer_array from its extraction and the other blocks from their
schematics, and with the MIM decoupling of copsteer_bias. The run took 326
CPU seconds, and array_dc.sp was run again alone after its probes were moved
to the extracted array's device names (34 CPU seconds). The rows with a limit
are the specification's full_scale, bias_stability and settling limits,
applied to these testbenches. Each limit is a maximum except the phase
margin's, which is a minimum. Every row is met at every crossing.

+-------------------------------------+--------+-----------+--------------+----------+----------+
| Figure                              | Limit  | slow_cold | fast_hot_low | fast_wcs | slow_bcs |
+=====================================+========+===========+==============+==========+==========+
| full-scale error, core, 2 mA        | 3 %    | 0.14 %    | 1.20 %       | 1.36 %   | 0.14 %   |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| full-scale error, core, 4 mA        | 3 %    | 0.13 %    | 0.50 %       | 0.66 %   | 0.13 %   |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| output low level, core, 4 mA        |        | 1.032 V   | 1.048 V      | 1.150 V  | 1.049 V  |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| loop phase margin, 2 mA             | 60 deg | 88.7 deg  | 88.2 deg     | 88.5 deg | 88.5 deg |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| loop phase margin, 4 mA             | 60 deg | 88.4 deg  | 87.0 deg     | 87.4 deg | 88.2 deg |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| full-scale error, bias and array,   | 3 %    | 0.18 %    | 0.98 %       | 0.96 %   | 0.18 %   |
| tails at 0.65 V, 2 mA               |        |           |              |          |          |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| the same, 4 mA                      | 3 %    | -0.04 %   | 0.38 %       | 0.36 %   | -0.04 %  |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| unit source VDS over VDSsat, 4 mA   |        | 219 mV    | 17 mV        | 21 mV    | 219 mV   |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| unit cascode VDS over VDSsat, 4 mA  |        | 155 mV    | 242 mV       | 239 mV   | 155 mV   |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| LSB unit impedance at 83 MHz        |        | 552 kohm  | 491 kohm     | 495 kohm | 552 kohm |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| switch gate low level               |        | 0.558 V   | 0.345 V      | 0.364 V  | 0.558 V  |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| lowest tail voltage while switching |        | 0.575 V   | 0.700 V      | 0.807 V  | 0.575 V  |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| settling to 0.5 LSB, cell on        | 3 ns   | 0.43 ns   | 0.35 ns      | 0.34 ns  | 0.40 ns  |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| settling to 0.5 LSB, cell off       | 3 ns   | 0.45 ns   | 0.36 ns      | 0.36 ns  | 0.41 ns  |
+-------------------------------------+--------+-----------+--------------+----------+----------+

The first run of the same benches, on the schematic array before the bias was
decoupled, gave the same full-scale errors and margins to within 0.01% and
0.1 mV, phase margins of 84.7 deg to 87.4 deg, and a unit impedance of 451
kohm to 533 kohm.

2.4 Drivers with their own second-inverter input
-------------------------------------------------

The drivers' second inverter now takes its input from an inverter of its own
instead of from DN (doc/notes/driver-side-skew.rst). The figures below are
from one run of ``signoff sim benches/crossings.toml driver_switch --corner
slow_cold,fast_hot_low,fast_wcs,slow_bcs -j 1`` on 2026-12-23, at commit
42a14c9, schematic blocks. crossing_skew_ps is the delay of the switch gates'
crossing from the clock edge in the up step less that in the down step. The
settling rows are the specification's settling limit applied to this
testbench, and both are met at every crossing.

+-------------------------------------+--------+-----------+--------------+----------+----------+
| Figure                              | Limit  | slow_cold | fast_hot_low | fast_wcs | slow_bcs |
+=====================================+========+===========+==============+==========+==========+
| gate crossing, up less down step    |        | -0.01 ps  | -0.09 ps     | 0.13 ps  | 0.06 ps  |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| switch gate low level               |        | 0.558 V   | 0.346 V      | 0.365 V  | 0.558 V  |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| lowest tail voltage while switching |        | 0.575 V   | 0.701 V      | 0.808 V  | 0.576 V  |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| settling to 0.5 LSB, cell on        | 3 ns   | 0.43 ns   | 0.35 ns      | 0.34 ns  | 0.40 ns  |
+-------------------------------------+--------+-----------+--------------+----------+----------+
| settling to 0.5 LSB, cell off       | 3 ns   | 0.45 ns   | 0.36 ns      | 0.36 ns  | 0.41 ns  |
+-------------------------------------+--------+-----------+--------------+----------+----------+

The same bench at typ read 2.32 ps before the change and 0.27 ps after it.

3 Findings
==========

With the first bias no block stopped working at a crossing and no row was
missed. The unit's current source kept only 17 mV to 21 mV of VDS
over its saturation voltage in the 4 mA range with fast transistors, at 1.14 V
and at 1.26 V alike, because its VDS is set by VBC less the cascode's VGS and
the fast models' low VTH shortens both. The wide-swing bias of section 2.2
holds MID at the sources' VDSsat plus a margin instead, and keeps at least
113 mV there (doc/notes/bias-wide-swing.rst).

The slow crossings differ only in their passives, so the bias and array
figures match there, and the rppd corner moves only the output level and the
settling. Full-scale error does not depend on the rppd value, because it is
read as the current of the OUTP supply.

For these runs the block testbenches take the corner, models and cells from
signoff instead of their own .lib lines, and driver_switch.sp gives each cell
one copsteer_switch with its units parameter, as copsteer_core does, uses KLU
and a 20 ps step ceiling. At typ that moved its settling times by less than
20 ps and cut its run at fast_hot_low from over 15 CPU minutes to 44 CPU seconds.
