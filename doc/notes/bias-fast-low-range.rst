Range mirror is short of room at the fast corner in the low range
==================================================================

The first copsteer_bias had the reference cascode's drain on VBN, so VBN had
to hold both the reference cascode and the reference source in saturation. At
the fast corner (ff, 85 C, 1.26 V) the 2u source finger has a VTH of only
0.14 V. In the low range VBN was then 0.30 V against a source VDSsat of
0.19 V, and the reference cascode was left below its own VDSsat. Its VGS rose,
the reference sources sat lower than the units' sources, and full scale was
1.36% off at fast in the low range on the core.

Status
------

Closed by the wide-swing bias described in doc/notes/bias-wide-swing.rst. The
reference cascode's gate is now its own drain (through Rx), so it keeps VGS
less VDSsat, and an amplifier holds the reference's MID at the sources'
VDSsat plus a margin. The table gives the figures of `signoff sim
signoff/copsteer.toml fullscale --corner typ,slow,fast --at hi=0,1 -j 2` on
the extracted array.

+--------+-------+----------+------------+------------+------------+------------+
| Corner | Range | FS error | Source     | Cascode    | Ref source | Ref cascode|
|        |       |          | margin     | margin     | margin     | margin     |
+========+=======+==========+============+============+============+============+
| typ    | 2 mA  | 0.29 %   | 176 mV     | 294 mV     | 172 mV     | 197 mV     |
+--------+-------+----------+------------+------------+------------+------------+
| typ    | 4 mA  | 0.41 %   | 130 mV     | 243 mV     | 128 mV     | 185 mV     |
+--------+-------+----------+------------+------------+------------+------------+
| slow   | 2 mA  | 0.43 %   | 164 mV     | 232 mV     | 163 mV     | 213 mV     |
+--------+-------+----------+------------+------------+------------+------------+
| slow   | 4 mA  | 0.50 %   | 125 mV     | 187 mV     | 124 mV     | 172 mV     |
+--------+-------+----------+------------+------------+------------+------------+
| fast   | 2 mA  | 0.31 %   | 188 mV     | 358 mV     | 176 mV     | 104 mV     |
+--------+-------+----------+------------+------------+------------+------------+
| fast   | 4 mA  | 0.75 %   | 138 mV     | 301 mV     | 129 mV     | 113 mV     |
+--------+-------+----------+------------+------------+------------+------------+

Every full-scale error is within 0.5% but fast, 4 mA (0.75%, see
doc/notes/bias-wide-swing.rst for the gate leakage behind it). The errors come mostly from the IREF source's
2 Mohm and compliance at the IREF pin, which sits at VBC (0.63 V to 0.77 V).

The table above is from the bias with its 4800 um2 VBC capacitor. With the
2400 um2 capacitor the CI run of 2026-12-22 from 21:51 to 22:25 UTC reads a
worst full-scale error of 0.51% (fast, 4 mA) and every margin of the table
within a few mV of the values above (README, section 2.1).
