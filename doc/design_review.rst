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
fix, the run that covers it, and its status. CI is the run of ``bash .ci/run``
in a clean clone of commit c3b80b4 on 2026-12-24 from 01:34 to 02:09 UTC
(run R5 of the datasheet), which ran ``signoff run`` on signoff/array.toml
and signoff/copsteer.toml and ended in SIGNOFF PASS on both. Every one of
the 31 rows of signoff/copsteer.toml was met and its three planted faults
were caught. Its figures are in the README and in the datasheet.

+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| #     | Failing case                                 | Severity   | Fix                                          | Covered by                               | Status                 |
+=======+==============================================+============+==============================================+==========================================+========================+
| 1     | With n = 15 the odd unit went to a half of 7 | high       | A node sets its single cell on for v = 2k +  | CI: logic bench (tb_copsteer_prdem, ones | met; fault_logic       |
|       | cells, so a half received 8 ones and the     |            | 1 and off for v = 0, and no half receives    | equal n for all 16 nibbles and all 64    | caught by logic_bench  |
|       | output lost 16 or 128 LSB with DEM on.       |            | more than k.                                 | random words), function row at dem = 1,  |                        |
|       |                                              |            |                                              | fault_logic                              |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 2     | For even n nothing was randomized (n = 8     | medium     | For 0 < v < 2k + 1 one LFSR bit chooses the  | CI: logic bench (tb_copsteer_logic,      | met                    |
|       | kept the single cell off and split 4 and 4), |            | single cell and a second chooses the half    | every randomized node makes both choices |                        |
|       | so the same cells served every visit.        |            | that takes the larger part.                  | for n = 1 to 14 over 1000 clocks)        |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 3     | One output supply pin read the same current  | high       | Separate VDDOP and VDDON pins. Full scale is | CI: fullscale bench, both ranges, every  | full_scale met;        |
|       | at codes 0 and 255, so it could not show     |            | I(VDDOP) at 255 less at 0, and the static    | corner; fault_range_mirror               | fault_range_mirror     |
|       | full scale, and a swapped cell read 0%       |            | transfer is I(VDDOP) - I(VDDON).             |                                          | caught in R5 with      |
|       | error.                                       |            |                                              |                                          | 10.33 % at typ and     |
|       |                                              |            |                                              |                                          | fast and 10.14 % at    |
|       |                                              |            |                                              |                                          | slow, 2 mA             |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 4     | The 64-sample tone limits an ideal converter | medium     | Circuit spurs are budgeted at -62 dBc. The   | CI: tone bench (sfdr_dbc,                | met                    |
|       | to 55 dBc, so spurs above -57 dBc fail the   |            | tone bench prints the ideal SFDR and the     | sfdr_ideal_dbc, excess_spur_dbc) at      |                        |
|       | 50 dBc row and 58 dBc cannot be shown there. |            | excess spur over an ideal hold, and the      | every corner; model bench (agreement_db, |                        |
|       |                                              |            | model's stretch rows use 4096-sample         | sfdr_dem_dbc, sndr_db)                   |                        |
|       |                                              |            | records.                                     |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 5     | The logic's data could reach a latch before  | medium     | The logic is clocked from the clock buffer's | CI: tone bench (hold_margin_ps) at every | met                    |
|       | it closed on the same rising edge, a race of |            | last stage, d_cosim's output delay is the    | corner; flow bench (hold_slack_slow_ns,  |                        |
|       | unknown sign, so a cell could switch 2 ns    |            | fast clock-to-output of sg13g2_dfrbpq_1      | hold_slack_fast_ns)                      |                        |
|       | early.                                       |            | (105.8 ps), the register that the flow maps  |                                          |                        |
|       |                                              |            | to, and the flow holds the outputs to the    |                                          |                        |
|       |                                              |            | latches.                                     |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 6     | A kick on VBN cannot recover within a        | medium     | The kick is held small at its peak.          | CI: settle bench (kick_vbn_uv,           | met                    |
|       | sample, because VBN carries about 16 pF      |            | copsteer_bias decouples VBN and VBC with     | kick_vbc_mv), rows kick_vbn and kick_vbc |                        |
|       | behind about 1 mS (12 to 17 ns).             |            | five 50 um MIM squares each (18.8 pF         | at every corner on the extracted array   |                        |
|       |                                              |            | typical), and finding 10 sets the budget.    |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 7     | The sign-off run could exceed 30 minutes     | medium     | A CPU budget that counts the faults, a       | CI: wall time and CPU time printed at    | open; R5 took 2064 s,  |
|       | once the model's own tones and the faults    |            | static sweep of at most 1.5 CPU minutes, and | its end, recorded in the README;         | of which 100 s were    |
|       | are counted.                                 |            | faults aimed at short benches.               | doc/notes/ci-time.rst                    | the three faults, and  |
|       |                                              |            |                                              |                                          | 13,970 CPU s of user   |
|       |                                              |            |                                              |                                          | time; ci:cpu_budget in |
|       |                                              |            |                                              |                                          | signoff/pending        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 8     | With rppd 10% high and full scale 3% high    | medium     | The swing is stated per corner and the stack | CI: tone bench (out_low_v) at every      | met                    |
|       | the output swings 113 mV at the slow corner, |            | is budgeted at 1.027 V.                      | corner                                   |                        |
|       | not 100 mV.                                  |            |                                              |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 9     | INL, DNL and settling were judged on the     | medium     | copsteer_array is drawn with the bias straps | CI: inl, dnl, settling and kick rows on  | settling and kick met, |
|       | schematic array only. Tail wires routed over |            | on Metal2 under a VSS shield and the tails   | the extracted array; signoff run         | inl and dnl met with   |
|       | the grid couple to VBN, and 23 fF of         |            | above it, and every row of copsteer.toml     | signoff/array.toml (DRC, LVS, array_inl, | 0.483 LSB (slow,       |
|       | coupling injects 72 uV, the whole kick       |            | simulates its extraction.                    | fault_layout)                            | sample 11) and 0.340   |
|       | budget.                                      |            |                                              |                                          | LSB (slow, sample 9);  |
|       |                                              |            |                                              |                                          | array_inl 0.405 LSB,   |
|       |                                              |            |                                              |                                          | array_inl_corners      |
|       |                                              |            |                                              |                                          | 0.483 LSB; all tails   |
|       |                                              |            |                                              |                                          | together couple 8.6 fF |
|       |                                              |            |                                              |                                          | to VBN and 320 fF to   |
|       |                                              |            |                                              |                                          | VBC                    |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 10    | The kick budget held VBC to VBN's figure,    | medium     | The 0.25 LSB budget is 90 uV on VBN and 3.8  | CI: settle bench, rows kick_vbn and      | met                    |
|       | although 1 mV on VBC moves the full scale by |            | mV on VBC, printed at every corner.          | kick_vbc                                 |                        |
|       | 1.0 uA against 43.6 uA on VBN at the slow    |            |                                              |                                          |                        |
|       | corner. The first circuit's full-scale step  |            |                                              |                                          |                        |
|       | moved VBN by 144 uV and VBC by 3.76 mV.      |            |                                              |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+

Finding 9 came from a second reading of the plan, after the first eight.
Finding 10 came from the review of the first circuit, where the kick was
measured on the settle bench and the sensitivities on the array at the slow
corner with every cell on.

The fixes of findings 1 and 2 describe the first DEM tree. The tree of
finding 14 keeps both properties: a full node lights its single cell, no half
receives more than k, and every node makes both of its choices. The logic
bench checks the count of ones and the rule at every node for all 16 counts
and 65536 words of random bits, and both choices at every node over 1000
clocks.

2 Repairs of the first circuit
==============================

The review of the first circuit reran it on cases that the project did not
hold, and found the faults below. Each has been repaired in the same way as a
finding of the plan.

+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| #     | Failing case                                 | Severity   | Fix                                          | Covered by                               | Status                 |
+=======+==============================================+============+==============================================+==========================================+========================+
| R1    | The static sweep parked the changing inputs  | high       | 16 sweeps, one for each binary nibble, each  | CI: inl and dnl rows (36 sweeps); make   | met in R5, where every |
|       | at mid-supply at every half code and stopped |            | from a cold start at 1% of IREF and a ramp   | mc and the draws --seed 2 and --seed 7   | one of the 36 sweeps   |
|       | on a DC convergence failure in 11 of 36      |            | to full current, then one unary cell turned  | at the slow corner (doc/notes/static-dc- | gave a value; inl      |
|       | sweeps, and in all three sweeps of another   |            | on a step. Sparse 1.3 in place of KLU,       | convergence.rst)                         | 0.483 LSB (slow,       |
|       | draw at the slow corner.                     |            | because KLU's pivoting failed the fast       |                                          | sample 11) and dnl     |
|       |                                              |            | corner of the extracted array.               |                                          | 0.340 LSB (slow,       |
|       |                                              |            |                                              |                                          | sample 9)              |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| R2    | The full-scale step kicked VBN by 144 uV at  | medium     | As findings 6 and 10. Three squares a bank   | CI: settle bench at every corner on the  | met                    |
|       | the slow corner, 1.6 times its budget, and   |            | were enough on the schematic array, but the  | extracted array (doc/notes/bias-         |                        |
|       | VBC by 3.76 mV, at its edge.                 |            | extracted array read 88 uV at the fast       | kick.rst)                                |                        |
|       |                                              |            | corner, so each bank has five.               |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| R3    | The first circuit listed three finds in      | low        | The plan's review and the tool notes now     | signoff/pending                          | done                   |
|       | files outside the project (finding 5's       |            | state them, so the rows were dropped.        |                                          |                        |
|       | d_cosim delay, the PDK variable of a plain   |            |                                              |                                          |                        |
|       | kit run and the Icarus $isunknown trap) as   |            |                                              |                                          |                        |
|       | note rows in signoff/pending.                |            |                                              |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| R4    | Every driver is sized for a 16-unit switch,  | medium     | copsteer_switch carries a dummy gate load on | CI: settle bench (cell_skew_ps) at every | met; see the README    |
|       | so the 1-unit binary cell's gate crossed 37  |            | GP and GN, tied to VSS, so that every driver | corner; model bench (skew_lo_ps,         |                        |
|       | ps ahead of a unary cell at the slow corner, |            | sees about the load of a 16-unit switch.     | skew_hi_ps, skew_spur figures);          |                        |
|       | a spur of about -73 dBc on the 5-in-64 tone  |            |                                              | doc/notes/cell-timing-skew.rst           |                        |
|       | against the -74 dBc that a quarter of the    |            |                                              |                                          |                        |
|       | spur budget allows.                          |            |                                              |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| R5    | d_cosim's output delay was the clock-to-     | low        | d_cosim's delay is now that of               | CI: tone bench (hold_margin_ps) at every | met                    |
|       | output of sg13g2_dfrbp_1 (118.7 ps), but the |            | sg13g2_dfrbpq_1 in the fast library.         | corner                                   |                        |
|       | flow maps the logic's registers to           |            |                                              |                                          |                        |
|       | sg13g2_dfrbpq_1 (105.8 ps), so               |            |                                              |                                          |                        |
|       | hold_margin_ps read 13 ps high.              |            |                                              |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+

3 Repairs of the drawn design
=============================

The review of the drawn array, the model and the logic reran them on cases
that the project did not hold. Findings 11 to 17, 23 and 24 are repaired
below, each with the run that covers it, which is the CI run named in
section 1 unless the row names another.

+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| #     | Failing case                                 | Severity   | Fix                                          | Covered by                               | Status                 |
+=======+==============================================+============+==============================================+==========================================+========================+
| 11    | The bias decoupling took 25,000 um2 of MIM,  | medium     | VBN has no decoupling of its own, and VBC    | CI: settle bench, rows kick_vbn and      | met; kick_vbn 43.8 to  |
|       | 77% of the array's area, for a kick that is  |            | one thin-oxide NMOS capacitor of 2400 um2    | kick_vbc at every corner; fullscale      | 51.5 uV, kick_vbc 0.38 |
|       | a blip of nearly zero net charge.            |            | (about 20 pF), which also sets the loop's    | bench (bias_area_um2)                    | to 0.43 mV; bias block |
|       |                                              |            | crossing. The fullscale bench prints the     |                                          | 3998 um2 with the trim |
|       |                                              |            | bias block's area from its devices.          |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 12    | The cascode bias tracked VTH, so the unit    | high       | A wide-swing bias: an amplifier holds the    | CI: fullscale bench, rows src_margin,    | met; margins 136 to    |
|       | source kept 17.5 mV over VDSsat at ff, 85 C, |            | reference's MID at the sources' VDSsat plus  | cas_margin, ref_src_margin,              | 206, 176 to 340, 135   |
|       | 1.14 V, and the reference cascode sat below  |            | a margin that follows RANGE, and the         | ref_cas_margin, full_scale and           | to 195 and 105 to 210  |
|       | saturation, which made the 1.36% full-scale  |            | reference cascode's gate is its own drain    | full_scale_budget at every corner in     | mV; full scale within  |
|       | error at fast.                               |            | through a small resistor.                    | both ranges; make crossings and the runs | 0.61%                  |
|       |                                              |            |                                              | R7 (doc/crossings.rst)                   |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 13    | The driver's low level crept for 12 ns       | high       | The settle bench prints gate_settle_mv and   | CI: settle bench (gate_settle_mv,        | met; gate_settle 3.07  |
|       | behind a PMOS pull-down near its threshold,  |            | the glitch impulses, and a 21-in-64 tone     | glitch_fs_pvs, glitch_carry_pvs) at      | to 9.34 mV,            |
|       | and the switches' feedthrough was not        |            | prints the excess spur near fu/3. A shared   | every corner; tone_fu3 bench in both     | excess_spur_fu3 -76.0  |
|       | measured.                                    |            | low level from a replica on-switch was       | ranges at every corner                   | to -70.7 dBc; glitch   |
|       |                                              |            | withdrawn. Each driver now carries bleeds of |                                          | 0.94 to 2.17 pV s      |
|       |                                              |            | about 70 uA, which land the falling gate     |                                          | (full scale), 0.022 to |
|       |                                              |            | within 1 ns (doc/notes/driver-low-           |                                          | 0.027 pV s (carry)     |
|       |                                              |            | level.rst), and the static sweep carries     |                                          |                        |
|       |                                              |            | Newton guards so that it can follow them     |                                          |                        |
|       |                                              |            | (doc/notes/static-dc-convergence.rst). The   |                                          |                        |
|       |                                              |            | second harmonic of the 21-in-64 tone came    |                                          |                        |
|       |                                              |            | from the P side of each driver lagging the N |                                          |                        |
|       |                                              |            | side, so the second inverter now has its own |                                          |                        |
|       |                                              |            | input inverter (doc/notes/driver-side-       |                                          |                        |
|       |                                              |            | skew.rst).                                   |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 14    | DEM lit a randomized node's single cell with | high       | Every level of the tree is randomized: the   | CI: logic bench (every node input        | met; DEM's gain +0.99  |
|       | chance one half at every v, so the cells'    |            | single cell is lit with chance v/(2k + 1)    | exhaustively, average use), tests of the | dB (fast), +1.34 (typ) |
|       | average use was not linear in n and DEM      |            | from a threshold word, from a 37-bit LFSR    | model's table against the RTL's; model   | and +1.71 (slow)       |
|       | lowered the worst SFDR.                      |            | advanced 36 shifts a clock, so every cell is | bench (sfdr_dem_off_dbc, dem_gain_db) at |                        |
|       |                                              |            | used n/15 of the time within 0.021.          | every corner                             |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 15    | The model took the tail and cascode          | medium     | Each side follows x_f + e^(At) (x_0 - x_f)   | CI: model bench at typ in both ranges,   | met; 1.79 dB (4 mA),   |
|       | transients only at the period's end (1.4e-9) |            | inside the period, on the grid and in the    | against the 5-in-64 and 21-in-64         | 2.99 dB (2 mA), R5, in |
|       | and gave each cell one output pole, so its   |            | period mean; skew.sp reads equal-area delays | transistor tones (row excess_agreement)  | doc/model.rst          |
|       | whole excess spur came from a 3.8 ps gap     |            | after holds of 1 to 8 periods and the gates' |                                          |                        |
|       | between the unary cell's two delays.         |            | feedthrough charge; the excess error is      |                                          |                        |
|       |                                              |            | compared bin by bin (doc/model.rst).         |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 16    | Power-up and a change of RANGE were never    | medium     | A start-up pull-down holds the amplifier's   | CI: startup bench at every corner in     | met; overshoot 0.000   |
|       | run; a 100 ns supply ramp drove full scale   |            | target low until VBN carries current. A      | both ranges, rows startup_overshoot and  | to 0.006 %, range      |
|       | to 2.2 times its value.                      |            | startup bench ramps the supply and toggles   | range_settle                             | settling 810 to 984 ns |
|       |                                              |            | RANGE both ways.                             |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 17    | The flow's slack reader required the setup   | low        | A report without the outputs' falling-edge   | CI: flow bench, rows setup_slack_slow,   | met; slack 0.334 and   |
|       | and hold sections but not the outputs' path  |            | path group fails the reader, and the clock's | setup_slack_fast, hold_slack_slow and    | 0.126 ns (slow), 1.206 |
|       | group captured on the falling edge, which    |            | jitter and duty-cycle error enter as setup   | hold_slack_fast; the reader's test on a  | and 0.097 ns (fast)    |
|       | OpenSTA once dropped silently, and no clock  |            | uncertainty on the half-period path          | report without that path group           |                        |
|       | uncertainty covered jitter or duty-cycle     |            | (doc/flow.rst).                              | (tests/test_flow.py)                     |                        |
|       | error on that half-period path.              |            |                                              |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 23    | The start-up rows could not fail for a wrong | medium     | Each window's final current must lie within  | CI: startup bench at every corner in     | met; levels within     |
|       | level. The measurement judged each window    |            | 3 % of its range's nominal, and each         | both ranges (level_error_pct, rows       | 0.39 to 0.61 % of      |
|       | against its own last sample, and a bias      |            | change's ratio within 3 % of 0.5 or 2. The   | startup_overshoot and range_settle);     | nominal                |
|       | whose RANGE did nothing passed with 3.980 mA |            | bench runs in both ranges. A copy of the     | tests/test_startup.py                    |                        |
|       | through the 2 mA window.                     |            | bench whose RANGE does nothing fails both    |                                          |                        |
|       |                                              |            | rows (doc/notes/startup-level.rst).          |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 24    | The loop row measured the diode Md's own     | low        | The loop bench also breaks the loop at the   | CI: loop and fullscale benches at every  | met at the locked      |
|       | loop, because the break at VBN puts Md's     |            | reference sources' gates, and the row takes  | corner in both ranges (rows              | corners; margin 63.8   |
|       | gate and drain on either side. The           |            | the smaller margin. The fullscale bench      | bias_stability and mid_error); the       | deg at least, MIDA -   |
|       | regulation loop's gain at Mp1's gate was     |            | prints MIDA - MIDT (row mid_error, within 5  | crossings of doc/crossings.rst (R7)      | MIDT -0.35 to +0.70    |
|       | only 1.1 to 1.3, so MIDA sat 3 to 27 mV      |            | mV), and an integrating trim amplifier gives |                                          | mV; full_scale_budget  |
|       | below MIDT.                                  |            | the regulation its gain (doc/notes/bias-     |                                          | 0.79 % at              |
|       |                                              |            | regulation-gain.rst).                        |                                          | fast_hot_low, 4 mA     |
|       |                                              |            |                                              |                                          | (R7), open in          |
|       |                                              |            |                                              |                                          | signoff/pending        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 25    | The documents called four crossings every    | low        | Documents corrected; misses at ss, 1.14 V,   | full-scale runs R8 (datasheet)           | open in                |
|       | allowed corner, quoted noise without its     |            | 85 C in signoff/pending.                     |                                          | signoff/pending        |
|       | code 129, and gave no IREF pin voltage.      |            |                                              |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+

Findings 18 to 22 concern the redundant differential mode, which is not
built yet, so they have no rows.
