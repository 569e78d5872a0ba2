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
| 3   | One output supply pin read the same current  | high       | Separate VDDOP and VDDON pins. Full scale is | fullscale bench prints each side's       | built; the fault fails |
|     | at codes 0 and 255, so it could not show     |            | I(VDDOP) at 255 less at 0, and the static    | current at codes 0 and 255, both ranges, | full_scale in the 2 mA |
|     | full scale, and a swapped cell read 0%       |            | transfer is I(VDDOP) - I(VDDON).             | every corner; fault_range_mirror         | range at every corner  |
|     | error.                                       |            |                                              |                                          |                        |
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
| 6   | A kick on VBN cannot recover within a        | medium     | The kick is held small at its peak.          | settle bench prints kick_vbn_uv and      | built; 57.2 uV and     |
|     | sample, because VBN carries about 16 pF      |            | copsteer_bias decouples VBN and VBC with     | kick_vbc_mv; rows kick_vbn and kick_vbc  | 0.82 mV worst (fast)   |
|     | behind about 1 mS (12 to 17 ns).             |            | five 50 um MIM squares each (18.8 pF         | at every corner, on the extracted array  |                        |
|     |                                              |            | typical), and finding 10 sets the budget.    |                                          |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 7   | The sign-off run could exceed 30 minutes     | medium     | A CPU budget that counts the faults, a       | CI run time in the README                | built; CI 1233 s with  |
|     | once the model's own tones and the faults    |            | static sweep of at most 1.5 CPU minutes, and |                                          | both faults and the    |
|     | are counted.                                 |            | faults aimed at short benches.               |                                          | extracted array; the   |
|     |                                              |            |                                              |                                          | model is not counted   |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 8   | With rppd 10% high and full scale 3% high    | medium     | The swing is stated per corner and the stack | fullscale and tone benches print         | built                  |
|     | the output swings 113 mV at the slow corner, |            | is budgeted at 1.027 V.                      | out_low_v (1.031 V at the slow corner, 4 |                        |
|     | not 100 mV.                                  |            |                                              | mA)                                      |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 9   | INL, DNL and settling were judged on the     | medium     | copsteer_array is drawn with the bias straps | inl, dnl, settling and kick rows on the  | built; all tails       |
|     | schematic array only. Tail wires routed over |            | on Metal2 under a VSS shield and the tails   | extracted array; array.toml (DRC, LVS,   | together couple 8.6 fF |
|     | the grid couple to VBN, and 23 fF of         |            | above it, and every row of copsteer.toml     | array_inl); fault_layout                 | to VBN and 320 fF to   |
|     | coupling injects 72 uV, the whole kick       |            | simulates its extraction.                    |                                          | VBC                    |
|     | budget.                                      |            |                                              |                                          |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 10  | The kick budget held VBC to VBN's figure,    | medium     | The 0.25 LSB budget is 90 uV on VBN and 3.8  | settle bench prints kick_vbn_uv and      | built; met at every    |
|     | although 1 mV on VBC moves the full scale by |            | mV on VBC, printed at every corner.          | kick_vbc_mv; rows kick_vbn and kick_vbc  | corner                 |
|     | 1.0 uA against 43.6 uA on VBN at the slow    |            |                                              |                                          |                        |
|     | corner. The first circuit's full-scale step  |            |                                              |                                          |                        |
|     | moved VBN by 144 uV and VBC by 3.76 mV.      |            |                                              |                                          |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+

Finding 9 came from a second reading of the plan, after the first eight.
Finding 10 came from the review of the first circuit, where the kick was
measured on the settle bench and the sensitivities on the array at the slow
corner with every cell on.

2 Repairs of the first circuit
==============================

The review of the first circuit reran it on cases that the project did not
hold, and found the faults below. Each has been repaired in the same way as a
finding of the plan.

+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| #   | Failing case                                 | Severity   | Fix                                          | Covered by                               | Status                 |
+=====+==============================================+============+==============================================+==========================================+========================+
| R1  | The static sweep parked the changing inputs  | high       | 16 sweeps, one for each binary nibble, each  | make mc (36 sweeps) and the second and   | built; every sweep     |
|     | at mid-supply at every half code and stopped |            | from a cold start at 1% of IREF and a ramp   | third draws at the slow corner; inl and  | converged, 69 CPU      |
|     | on a DC convergence failure in 11 of 36      |            | to full current, then one unary cell turned  | dnl rows; doc/notes/static-dc-           | seconds a sweep        |
|     | sweeps, and in all three sweeps of another   |            | on a step. Sparse 1.3 in place of KLU,       | convergence.rst                          |                        |
|     | draw at the slow corner.                     |            | because KLU's pivoting failed the fast       |                                          |                        |
|     |                                              |            | corner of the extracted array.               |                                          |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| R2  | The full-scale step kicked VBN by 144 uV at  | medium     | As findings 6 and 10. Three squares a bank   | settle bench at every corner on the      | built; 57.2 uV and     |
|     | the slow corner, 1.6 times its budget, and   |            | were enough on the schematic array, but the  | extracted array; doc/notes/bias-kick.rst | 0.82 mV worst (fast)   |
|     | VBC by 3.76 mV, at its edge.                 |            | extracted array read 88 uV at the fast       |                                          |                        |
|     |                                              |            | corner, so each bank has five.               |                                          |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| R3  | The first circuit listed three finds in      | low        | The plan's review and the tool notes now     | signoff/pending                          | done                   |
|     | files outside the project (finding 5's       |            | state them, so the rows were dropped.        |                                          |                        |
|     | d_cosim delay, the PDK variable of a plain   |            |                                              |                                          |                        |
|     | kit run and the Icarus $isunknown trap) as   |            |                                              |                                          |                        |
|     | note rows in signoff/pending.                |            |                                              |                                          |                        |
+-----+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+

