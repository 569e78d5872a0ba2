Binary cells switched ahead of the unary cells
==============================================

Every copsteer_driver is the same circuit, sized for the gate of a 16-unit
switch, while copsteer_switch scales its pair with the cell's weight. The
drivers of the 1-, 2-, 4- and 8-unit cells were therefore lightly loaded and
crossed early. The settle bench prints the spread of the 19 differential gate
crossings (GP - GN through zero) on the full-scale steps as cell_skew_ps. At
the slow corner it read 38.4 ps, with cell 15 (1 unit) earliest and cell 0
latest. The binary cells crossed 37, 35, 30 and 20 ps ahead of the unary
cells on the rising step.

Cost on the tone
----------------

A cell of weight w that switches dt early adds a pulse of area w ILSB dt at
each of its transitions. Summing these pulses over the cell transitions of
the 5-in-64 tone with DEM off, with each binary cell's offset from the mean
unary crossing of the rising or falling step, gives a largest spur of
-73.3 dBc (bin 15) from DC to fs/2. That is above -74 dBc, a quarter in
amplitude of the -62 dBc budget for all circuit spurs of this tone. The sum
used the crossings of the settle run at the slow corner on the extracted
array and was not kept as a script.

Gate crossings are not the whole story. In block runs of one driver, switch
and tail per cell size (copies of benches/block/driver_switch.sp with each
switch's output current read through its own 0 V source, not kept), the
charge-weighted step of the output current moved by less than the gate
crossing. At the slow corner the 1-, 2-, 4- and 8-unit cells' output steps
were 10, 17, 17 and 13 ps early, which gives -78 dBc by the same sum.

Fix
---

copsteer_switch now carries a dummy gate load on GP and GN (MDP and MDN),
one 0.8u/0.5u finger for each unit that the switch lacks plus one, with
source and drain on VSS. The GP and GN wire loads follow the 17 fingers that
every cell now spans.

The first attempt put the dummy fingers on T at the switch's own size, which
is an exact copy of the missing gate. The gate skew fell to 3.5 ps, but
settling rose from 1.12 ns to 1.52 ns at slow, because the small cells' tails
then carried 16 units of switch capacitance behind one unit's current. In the
block runs the 1-unit cell's output step came 69 ps late.

A finger tied to VSS is inverted over the whole gate swing, while a switch
finger conducts only near the top of it, so one dummy finger loads the driver
about as much as three switch fingers. The 0.8u width was chosen from the
block runs below, where the estimates use the same sum as above.

+--------+-------------------------------+----------------------+----------------------+
| Corner | Gate crossing of 1/2/4/8-unit | Estimate from gate   | Estimate from output |
|        | cells against a unary (ps)    | crossings (dBc)      | steps (dBc)          |
+========+===============================+======================+======================+
| slow   | +2.5, +2.3, +1.9, +1.2        | -98.0 (was -73.6)    | -94.7 (was -78.1)    |
+--------+-------------------------------+----------------------+----------------------+
| typ    | +3.9, +3.6, +3.1, +2.0        | -93.9 (was -74.8)    | -89.7 (was -80.5)    |
+--------+-------------------------------+----------------------+----------------------+
| fast   | +3.7, +3.4, +2.8, +1.8        | -93.7 (was -76.5)    | -87.3 (was -83.5)    |
+--------+-------------------------------+----------------------+----------------------+

Results
-------

The table gives the whole DAC at the slow corner on the extracted array,
before and after the fix (`signoff sim signoff/copsteer.toml settle --corner
slow -j 1` and `signoff sim signoff/copsteer.toml tone --corner slow --at
hi=1 --at dem=0 -j 1`). The tone before the fix was run on a copy of the
project with the earlier copsteer_switch.sch. SFDR stays at the floor that
the ideal converter sets on these codes (54.92 dBc), so the largest spur over
the fitted ideal hold (excess_spur_dbc) is the figure that shows the change.

+-------------------------------+------------+------------+
| Figure                        | Before     | After      |
+===============================+============+============+
| cell_skew_ps                  | 38.4       | 0.62       |
+-------------------------------+------------+------------+
| settle_ns                     | 1.123      | 1.129      |
+-------------------------------+------------+------------+
| kick_vbn_uv                   | 34.0       | 34.1       |
+-------------------------------+------------+------------+
| kick_vbc_mv                   | 0.604      | 0.604      |
+-------------------------------+------------+------------+
| sfdr_dbc, 4 mA, DEM off       | 54.94      | 54.94      |
+-------------------------------+------------+------------+
| excess_spur_dbc, 4 mA, DEM off| -76.8      | -81.1      |
+-------------------------------+------------+------------+
| power_mw, 4 mA, DEM off       | 5.109      | 5.127      |
+-------------------------------+------------+------------+

With the settle run's crossings after the fix, the sum above gives
-110.8 dBc.

At the other corners after the fix (`signoff sim signoff/copsteer.toml settle
--corner typ,slow,fast -j 2`), cell_skew_ps reads 1.6 ps at typ and 2.2 ps at
fast, settle_ns 1.085 and 1.054 ns, kick_vbn_uv 36.0 and 49.6 uV, and
kick_vbc_mv 0.62 and 0.71 mV.
