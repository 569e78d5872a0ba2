Range mirror is short of room at the fast corner in the low range
==================================================================

The reference cascode of copsteer_bias has its drain on VBN, so VBN must hold
both the reference cascode and the reference source in saturation. At the
fast corner (ff, 85 C, 1.26 V) the 2u source finger has a VTH of only 0.14 V.
In the low range VBN is then 0.30 V against a source VDSsat of 0.19 V, and the
reference cascode is left below its own VDSsat. Its VGS rises, the reference
sources sit lower than the units' sources, and array_dc.sp at the fast corner
reports a full scale 1.10% high in the low range (0.49% in the high range,
0.43% and 0.12% at typ). That is inside the 3% row but over the 1% given to
the VDS difference.

Moving the source VDS setter (Mlev) from a sixth to a quarter of the unit
density, and taking the cascode off the VBC branch sink, brought this error
down from 1.9% to 1.1% in flat prototype decks without hurting typ or slow.
It is not closed. The remaining options are a source finger with more VTH at
the fast corner, or an IREF node held above VBN by a buffered level shift,
which would need its own stability check.
