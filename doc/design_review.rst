.. ------------------------------------------------------------------------------
.. design_review.rst  review findings of the copsteer plan and their cover
.. ------------------------------------------------------------------------------

=====================
copsteer design review
=====================

1 Findings
==========

The plan was broken by concrete cases before design work began, and each case
below was fixed in the plan. The table gives the failing case, its severity, the
fix, the run that covers it, and whether that run is built. A run marked built is
part of CI; its latest figures are in the README.

+---+-----------------------------------------------+----------+-----------------------------------------------+-----------------------------------------------+-----------------+
| # | Failing case                                  | Severity | Fix                                           | Covered by                                    | Status          |
+===+===============================================+==========+===============================================+===============================================+=================+
| 1 | With n = 15 the odd unit went to a half of    | high     | A node sets its single cell on for            | Icarus bench tb_copsteer_prdem: ones equal n  | built (logic);  |
|   | 7 cells, so a half received 8 ones and the    |          | v = 2k + 1 and off for v = 0, and no half     | for all 16 nibbles and all 64 random words;   | function row at |
|   | output lost 16 or 128 LSB with DEM on.        |          | receives more than k.                         | function row at dem = 1                       | dem = 1 pending |
+---+-----------------------------------------------+----------+-----------------------------------------------+-----------------------------------------------+-----------------+
| 2 | For even n nothing was randomized (n = 8 kept | medium   | For 0 < v < 2k + 1 one LFSR bit chooses the   | Icarus bench tb_copsteer_logic: each          | built           |
|   | the single cell off and split 4 and 4), so    |          | single cell and a second chooses the half     | randomized node makes both choices for n = 1  |                 |
|   | the same cells served every visit.            |          | that takes the larger part.                   | to 14 over 1000 clocks                        |                 |
+---+-----------------------------------------------+----------+-----------------------------------------------+-----------------------------------------------+-----------------+
| 3 | One output supply pin read the same current   | high     | Separate VDDOP and VDDON pins. Full scale is  | fullscale bench prints each side's current at | built (typ);    |
|   | at codes 0 and 255, so it could not show full |          | I(VDDOP) at 255 less at 0; the static         | codes 0 and 255; the circuit fault in the     | corners run in  |
|   | scale, and a swapped cell read 0% error.      |          | transfer is I(VDDOP) - I(VDDON).              | range mirror                                  | CI; fault not   |
|   |                                               |          |                                               |                                               | yet built       |
+---+-----------------------------------------------+----------+-----------------------------------------------+-----------------------------------------------+-----------------+
| 4 | The 64-sample tone limits an ideal converter  | medium   | Circuit spurs are budgeted at -62 dBc; the    | tone bench prints sfdr_ideal_dbc beside       | built (tone);   |
|   | to 55 dBc, so spurs above -57 dBc fail the    |          | tone bench prints the ideal SFDR; the model's | sfdr_dbc; model bench                         | model not yet   |
|   | 50 dBc row and 58 dBc cannot be shown there.  |          | stretch rows use 4096-sample records.         |                                               | built           |
+---+-----------------------------------------------+----------+-----------------------------------------------+-----------------------------------------------+-----------------+
| 5 | The logic's data could reach a latch before   | medium   | The logic is clocked from the clock buffer's  | tone bench prints hold_margin_ps; flow hold   | built (tone);   |
|   | it closed on the same rising edge, a race of  |          | last stage, d_cosim's output delay is the kit | slack rows                                    | flow not yet    |
|   | unknown sign, so a cell could switch 2 ns     |          | flip-flop's fast clock-to-output (118.7 ps),  |                                               | built           |
|   | early.                                        |          | and the flow holds the outputs to the latches.|                                               |                 |
+---+-----------------------------------------------+----------+-----------------------------------------------+-----------------------------------------------+-----------------+
| 6 | The kick on VBN cannot recover within a       | medium   | The budget is a peak of 72 uV on VBN and VBC  | block run of array, switches and drivers at   | not yet built   |
|   | sample, because VBN carries about 16 pF       |          | after a full-scale step at the slow corner.   | the slow corner; settling row                 |                 |
|   | behind about 1 mS (12 to 17 ns).              |          |                                               |                                               |                 |
+---+-----------------------------------------------+----------+-----------------------------------------------+-----------------------------------------------+-----------------+
| 7 | The sign-off run could exceed 30 minutes      | medium   | A CPU budget that counts the faults, a static | CI run time in the README                     | built           |
|   | once the model's own tones and the faults are |          | sweep as one .dc sweep, and faults aimed at   |                                               |                 |
|   | counted.                                      |          | short benches.                                |                                               |                 |
+---+-----------------------------------------------+----------+-----------------------------------------------+-----------------------------------------------+-----------------+
| 8 | With rppd 10% high and full scale 3% high the | medium   | The swing is stated per corner and the stack  | fullscale and tone benches print the output   | built           |
|   | output swings 113 mV at the slow corner, not  |          | is budgeted at 1.027 V.                       | low level (out_low_v)                         |                 |
|   | 100 mV.                                       |          |                                               |                                               |                 |
+---+-----------------------------------------------+----------+-----------------------------------------------+-----------------------------------------------+-----------------+
| 9 | INL, DNL and settling were judged on the      | medium   | The array's schematic carries the coupling of | inl, dnl and settling rows on the extracted   | not yet built;  |
|   | schematic array only. Tail wires routed over  |          | every tail spine to VBN and VBC (0.1 fF at    | array, once its layout key is set; CPU time   | listed in       |
|   | the grid couple to VBN, and 23 fF of coupling |          | each of 18 strap crossings) until the         | recounted then                                | signoff/pending |
|   | injects 72 uV, the whole kick budget.         |          | extracted array replaces it; the three rows   |                                               |                 |
|   |                                               |          | stay pending until they run on extraction.    |                                               |                 |
+---+-----------------------------------------------+----------+-----------------------------------------------+-----------------------------------------------+-----------------+

Note that finding 5 first read as if d_cosim added no delay. In fact d_cosim has
an output delay parameter whose default is 1 ns, so an unset model would make the
outputs late rather than early. The fix stands, with the delay set explicitly.
