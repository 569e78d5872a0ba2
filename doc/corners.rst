.. ------------------------------------------------------------------------------
.. corners.rst  results of make corners and make mc
.. ------------------------------------------------------------------------------

==========================
copsteer corners and match
==========================

1 Runs
======

`make corners` runs the 5-in-64 tone in both ranges with DEM off, and the
nominal static sweep, at the typical, slow and fast corners. `make mc` runs the
static sweep over the 12 fixed-seed mismatch samples at the same three
corners. The tone bench and the static bench of the CI run R5 of the
datasheet (commit c3b80b4, 2026-12-24) make the same runs, so the tone and
mismatch figures below are taken from R5, with copsteer_array from its
extraction and the other blocks from their schematics. The nominal sweep is
not part of CI. Its figure, and the times below, are from the runs of
`make corners` and `make mc` made once on 2026-12-22, before the drivers'
70 uA bleeds and the bias's trim. Neither of those runs had a failure.

The CPU and wall times of the runs of 2026-12-22 are given in the table
below, on the 8 cores of this machine.

+-------------------+-----------+--------------+-----------+
| Run               | Runs      | CPU time     | Wall time |
+===================+===========+==============+===========+
| make corners      | 6 tones   | 2953 s       | 10.4 min  |
|                   | 3 sweeps  |              |           |
+-------------------+-----------+--------------+-----------+
| make mc           | 36 sweeps | 2475 s       | 5.9 min   |
+-------------------+-----------+--------------+-----------+

2 Tone
======

The tone's figures from the tone bench of R5 are given in the table below.
The limits are 50 dBc of SFDR and 2 LSB of sample error. The ideal 8-bit
converter reads 54.92 dBc on the same codes. The power is 1.3 mW to 2.0 mW
above that of the runs of 2026-12-22, mostly from the drivers' bleeds.

+--------+-------+-----------+------------------+----------+--------------+---------------+
| Corner | Range | SFDR      | Sample error     | Power    | Hold margin  | Output low    |
+========+=======+===========+==================+==========+==============+===============+
| typ    | 2 mA  | 54.94 dBc | 0.0034 LSB       | 4.62 mW  | 207 ps       | 1.150 V       |
+--------+-------+-----------+------------------+----------+--------------+---------------+
| typ    | 4 mA  | 54.95 dBc | 0.0061 LSB       | 7.03 mW  | 207 ps       | 1.100 V       |
+--------+-------+-----------+------------------+----------+--------------+---------------+
| slow   | 2 mA  | 54.94 dBc | 0.0036 LSB       | 4.15 mW  | 227 ps       | 1.085 V       |
+--------+-------+-----------+------------------+----------+--------------+---------------+
| slow   | 4 mA  | 54.96 dBc | 0.0063 LSB       | 6.44 mW  | 226 ps       | 1.031 V       |
+--------+-------+-----------+------------------+----------+--------------+---------------+
| fast   | 2 mA  | 54.93 dBc | 0.0032 LSB       | 5.23 mW  | 192 ps       | 1.214 V       |
+--------+-------+-----------+------------------+----------+--------------+---------------+
| fast   | 4 mA  | 54.94 dBc | 0.0057 LSB       | 7.75 mW  | 192 ps       | 1.169 V       |
+--------+-------+-----------+------------------+----------+--------------+---------------+

3 Static
========

The static sweeps are in the 2 mA range, where a unit's overdrive is smallest
and its mismatch largest. The nominal sweeps of `make corners` on 2026-12-22
read an INL and DNL of at most 1.5e-5 LSB at every corner, which is the
sweep's own numerical floor. The mismatch set of R5 is summarized in the
table below, with the LSB of each corner from `make mc` of 2026-12-22. The
limits are 1 LSB of INL and 0.5 LSB of DNL.

+--------+-----------------------+-----------------------+--------------------+
| Corner | INL, worst sample     | DNL, worst sample     | LSB, 2026-12-22    |
+========+=======================+=======================+====================+
| typ    | 0.405 LSB, sample 11  | 0.284 LSB, sample 9   | 7.83 to 7.96 uA    |
+--------+-----------------------+-----------------------+--------------------+
| slow   | 0.483 LSB, sample 11  | 0.340 LSB, sample 9   | 7.78 to 7.94 uA    |
+--------+-----------------------+-----------------------+--------------------+
| fast   | 0.351 LSB, sample 11  | 0.245 LSB, sample 9   | 7.90 to 8.01 uA    |
+--------+-----------------------+-----------------------+--------------------+

The two other draws tried at the slow corner are in
doc/notes/static-dc-convergence.rst.

``make mc RANGE=hi`` ran the same 12 samples in the 4 mA range at the three
corners on 2026-12-24 from 02:22 UTC, on the circuit of R5 (74 CPU minutes,
10.4 minutes of wall time on 8 cores). Every one of the 36 sweeps gave a
figure, so no recorded point was reached by a restart, and none restarted
at a ramp point either. The hold is off in this range, and no clamp carried
more than 1 pA. The worst samples are given in the table below.

+--------+-----------------------+-----------------------+--------------------+
| Corner | INL, worst sample     | DNL, worst sample     | LSB                |
+========+=======================+=======================+====================+
| typ    | 0.310 LSB, sample 11  | 0.219 LSB, sample 9   | 15.52 to 15.82 uA  |
+--------+-----------------------+-----------------------+--------------------+
| slow   | 0.368 LSB, sample 11  | 0.261 LSB, sample 9   | 15.47 to 15.83 uA  |
+--------+-----------------------+-----------------------+--------------------+
| fast   | 0.270 LSB, sample 11  | 0.189 LSB, sample 9   | 15.50 to 15.75 uA  |
+--------+-----------------------+-----------------------+--------------------+

