.. ------------------------------------------------------------------------------
.. design_review.rst  review findings of the copsteer plan and their cover
.. ------------------------------------------------------------------------------

======================
copsteer design review
======================

1 Findings
==========

The plan was broken by concrete cases before design work began, and each case
below was fixed in the plan. The table gives the failing case, its severity, the
fix, the run that covers it, and whether that run is built. Built runs are part
of CI, and their latest figures are in the README.

+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| #   | Failing case                                 | Severity   | Fix                                          | Covered by                               | Status                 |
+=====+==============================================+============+==============================================+==========================================+========================+
| 1   | With n = 15 the odd unit went to a half of 7 | high       | A node sets its single cell on for v = 2k +  | tb_copsteer_prdem: ones equal n for all  | built; function row    |
|     | cells, so a half received 8 ones and the     |            | 1 and off for v = 0, and no half receives    | 16 nibbles and all 64 random words;      | met at dem = 1, every  |
|     | output lost 16 or 128 LSB with DEM on.       |            | more than k.                                 | function row at dem = 1                  | corner                 |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 2   | For even n nothing was randomized (n = 8     | medium     | For 0 < v < 2k + 1 one LFSR bit chooses the  | tb_copsteer_logic: every randomized node | built                  |
|     | kept the single cell off and split 4 and 4), |            | single cell and a second chooses the half    | makes both choices for n = 1 to 14 over  |                        |
|     | so the same cells served every visit.        |            | that takes the larger part.                  | 1000 clocks                              |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 3   | One output supply pin read the same current  | high       | Separate VDDOP and VDDON pins. Full scale is | fullscale bench prints each side's       | bench built; fault not |
|     | at codes 0 and 255, so it could not show     |            | I(VDDOP) at 255 less at 0, and the static    | current at codes 0 and 255, both ranges, | yet built              |
|     | full scale, and a swapped cell read 0%       |            | transfer is I(VDDOP) - I(VDDON).             | every corner; circuit fault in the range |                        |
|     | error.                                       |            |                                              | mirror                                   |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 4   | The 64-sample tone limits an ideal converter | medium     | Circuit spurs are budgeted at -62 dBc; the   | tone bench prints sfdr_ideal_dbc beside  | tone built; model not  |
|     | to 55 dBc, so spurs above -57 dBc fail the   |            | tone bench prints the ideal SFDR; the        | sfdr_dbc at every corner; model bench    | yet built              |
|     | 50 dBc row and 58 dBc cannot be shown there. |            | model's stretch rows use 4096-sample         |                                          |                        |
|     |                                              |            | records.                                     |                                          |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 5   | The logic's data could reach a latch before  | medium     | The logic is clocked from the clock buffer's | tone bench prints hold_margin_ps (195 ps | tone built; flow not   |
|     | it closed on the same rising edge, a race of |            | last stage, d_cosim's output delay is the    | at least); flow hold slack rows          | yet built              |
|     | unknown sign, so a cell could switch 2 ns    |            | kit flip-flop's fast clock-to-output (118.7  |                                          |                        |
|     | early.                                       |            | ps), and the flow holds the outputs to the   |                                          |                        |
|     |                                              |            | latches.                                     |                                          |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 6   | A kick on VBN cannot recover within a        | medium     | The budget is a peak of 72 uV on VBN and VBC | block run of array, switches and drivers | not yet built          |
|     | sample, because VBN carries about 16 pF      |            | after a full-scale step at the slow corner.  | at the slow corner; settling row         |                        |
|     | behind about 1 mS (12 to 17 ns).             |            |                                              |                                          |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 7   | The sign-off run could exceed 30 minutes     | medium     | A CPU budget that counts the faults, a       | CI run time in the README                | built; the model and   |
|     | once the model's own tones and the faults    |            | static sweep as one .dc sweep, and faults    |                                          | faults are not counted |
|     | are counted.                                 |            | aimed at short benches.                      |                                          | yet                    |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 8   | With rppd 10% high and full scale 3% high    | medium     | The swing is stated per corner and the stack | fullscale and tone benches print         | built                  |
|     | the output swings 113 mV at the slow corner, |            | is budgeted at 1.027 V.                      | out_low_v (1.031 V at the slow corner, 4 |                        |
|     | not 100 mV.                                  |            |                                              | mA)                                      |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 9   | INL, DNL and settling were judged on the     | medium     | The array schematic carries each tail        | inl, dnl and settling rows on the        | coupling built;        |
|     | schematic array only. Tail wires routed over |            | spine's coupling to VBN and VBC (0.1 fF at   | extracted array once its layout key is   | extraction not yet     |
|     | the grid couple to VBN, and 23 fF of         |            | each of 18 strap crossings, 34 fF in all on  | set; CPU time recounted then             | built, listed in       |
|     | coupling injects 72 uV, the whole kick       |            | each line) until the extracted array         |                                          | signoff/pending        |
|     | budget.                                      |            | replaces it.                                 |                                          |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+

Finding 9 came from a second reading of the plan, after the first eight.

Note that finding 5 first read as if d_cosim added no delay. In fact d_cosim has
an output delay parameter whose default is 1 ns, so an unset model would make the
outputs late rather than early. The fix stands, with the delay set explicitly.
