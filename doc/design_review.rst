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
in a clean clone of commit e66bdc4 on 2026-12-23 from 10:35 to 11:04 UTC
(run R1 of the datasheet), which ran ``signoff run`` on signoff/array.toml
and signoff/copsteer.toml and ended in SIGNOFF PASS on the first and SIGNOFF
OPEN on the second (every row met but the two open rows of signoff/pending). Its figures are in the README
and in the datasheet.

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
| 3     | One output supply pin read the same current  | high       | Separate VDDOP and VDDON pins. Full scale is | CI: fullscale bench, both ranges, every  | met; the fault fails   |
|       | at codes 0 and 255, so it could not show     |            | I(VDDOP) at 255 less at 0, and the static    | corner; fault_range_mirror               | full_scale             |
|       | full scale, and a swapped cell read 0%       |            | transfer is I(VDDOP) - I(VDDON).             |                                          |                        |
|       | error.                                       |            |                                              |                                          |                        |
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
| 7     | The sign-off run could exceed 30 minutes     | medium     | A CPU budget that counts the faults, a       | CI: wall time printed at its end,        | met; 1545 s in CI, of  |
|       | once the model's own tones and the faults    |            | static sweep of at most 1.5 CPU minutes, and | recorded in the README                   | which 106 s are the    |
|       | are counted.                                 |            | faults aimed at short benches.               |                                          | three faults           |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 8     | With rppd 10% high and full scale 3% high    | medium     | The swing is stated per corner and the stack | CI: tone bench (out_low_v) at every      | met                    |
|       | the output swings 113 mV at the slow corner, |            | is budgeted at 1.027 V.                      | corner                                   |                        |
|       | not 100 mV.                                  |            |                                              |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 9     | INL, DNL and settling were judged on the     | medium     | copsteer_array is drawn with the bias straps | CI: inl, dnl, settling and kick rows on  | met; all tails         |
|       | schematic array only. Tail wires routed over |            | on Metal2 under a VSS shield and the tails   | the extracted array; signoff run         | together couple 8.6 fF |
|       | the grid couple to VBN, and 23 fF of         |            | above it, and every row of copsteer.toml     | signoff/array.toml (DRC, LVS, array_inl, | to VBN and 320 fF to   |
|       | coupling injects 72 uV, the whole kick       |            | simulates its extraction.                    | fault_layout)                            | VBC                    |
|       | budget.                                      |            |                                              |                                          |                        |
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
| R1    | The static sweep parked the changing inputs  | high       | 16 sweeps, one for each binary nibble, each  | CI: inl and dnl rows (36 sweeps); make   | met; every sweep       |
|       | at mid-supply at every half code and stopped |            | from a cold start at 1% of IREF and a ramp   | mc and the draws --seed 2 and --seed 7   | converged              |
|       | on a DC convergence failure in 11 of 36      |            | to full current, then one unary cell turned  | at the slow corner (doc/notes/static-dc- |                        |
|       | sweeps, and in all three sweeps of another   |            | on a step. Sparse 1.3 in place of KLU,       | convergence.rst)                         |                        |
|       | draw at the slow corner.                     |            | because KLU's pivoting failed the fast       |                                          |                        |
|       |                                              |            | corner of the extracted array.               |                                          |                        |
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
that the project did not hold. Findings 11 to 17 are repaired below, each
with the run that covers it. For findings 11 to 14 and 16 that is the CI run
named in section 1. Findings 15 and 17, on the model's transient and the
flow's slack reader, were repaired after that run, and the README names the
run of their figures.

+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| #     | Failing case                                 | Severity   | Fix                                          | Covered by                               | Status                 |
+=======+==============================================+============+==============================================+==========================================+========================+
| 11    | The bias decoupling took 25,000 um2 of MIM,  | medium     | VBN has no decoupling of its own, and VBC    | CI: settle bench, rows kick_vbn and      | met; kick_vbn 50.0 to  |
|       | 77% of the array's area, for a kick that is  |            | one thin-oxide NMOS capacitor of 2400 um2    | kick_vbc at every corner; fullscale      | 54.8 uV, kick_vbc 0.42 |
|       | a blip of nearly zero net charge.            |            | (about 20 pF), which also sets the loop's    | bench (bias_area_um2)                    | to 0.47 mV; bias block |
|       |                                              |            | crossing. The fullscale bench prints the     |                                          | 2795 um2               |
|       |                                              |            | bias block's area from its devices.          |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 12    | The cascode bias tracked VTH, so the unit    | high       | A wide-swing bias: an amplifier holds the    | CI: fullscale bench, rows src_margin,    | met; margins 125 to    |
|       | source kept 17.5 mV over VDSsat at ff, 85 C, |            | reference's MID at the sources' VDSsat plus  | cas_margin, ref_src_margin,              | 190, 187 to 356, 124   |
|       | 1.14 V, and the reference cascode sat below  |            | a margin that follows RANGE, and the         | ref_cas_margin, full_scale and           | to 177 and 104 to 213  |
|       | saturation, which made the 1.36% full-scale  |            | reference cascode's gate is its own drain    | full_scale_budget at every corner in     | mV; full scale within  |
|       | error at fast.                               |            | through a small resistor.                    | both ranges; make crossings              | 0.51%                  |
|       |                                              |            |                                              | (doc/crossings.rst)                      |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 13    | The driver's low level crept for 12 ns       | high       | The settle bench prints gate_settle_mv and   | CI: settle bench (gate_settle_mv,        | open; gate_settle      |
|       | behind a PMOS pull-down near its threshold,  |            | the glitch impulses, and a 21-in-64 tone     | glitch_fs_pvs, glitch_carry_pvs) at      | 133.7 to 160.0 mV,     |
|       | and the switches' feedthrough was not        |            | prints the excess spur near fu/3. A shared   | every corner; tone_fu3 bench in both     | excess_spur_fu3 up to  |
|       | measured.                                    |            | low level from a replica on-switch and later | ranges at every corner                   | -66.3 dBc, in          |
|       |                                              |            | bleeds of 20 to 70 uA (70 uA met gate_settle |                                          | signoff/pending;       |
|       |                                              |            | at every corner) were withdrawn, because the |                                          | glitch 1.58 to 3.34 pV |
|       |                                              |            | level and the 20 and 70 uA bleeds stopped    |                                          | s (full scale), 0.020  |
|       |                                              |            | the static sweep converging                  |                                          | to 0.032 pV s (carry)  |
|       |                                              |            | (doc/notes/driver-low-level.rst), so the     |                                          |                        |
|       |                                              |            | drivers keep their PMOS pull-downs and small |                                          |                        |
|       |                                              |            | bleeds. The second harmonic of the 21-in-64  |                                          |                        |
|       |                                              |            | tone came from the P side of each driver     |                                          |                        |
|       |                                              |            | lagging the N side; the second inverter now  |                                          |                        |
|       |                                              |            | has its own input inverter                   |                                          |                        |
|       |                                              |            | (doc/notes/driver-side-skew.rst).            |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 14    | DEM lit a randomized node's single cell with | high       | Every level of the tree is randomized: the   | CI: logic bench (every node input        | met; DEM's gain +2.34  |
|       | chance one half at every v, so the cells'    |            | single cell is lit with chance v/(2k + 1)    | exhaustively, average use), tests of the | dB (fast), +2.44 (typ) |
|       | average use was not linear in n and DEM      |            | from a threshold word, from a 37-bit LFSR    | model's table against the RTL's; model   | and +2.46 (slow)       |
|       | lowered the worst SFDR.                      |            | advanced 36 shifts a clock, so every cell is | bench (sfdr_dem_off_dbc, dem_gain_db) at |                        |
|       |                                              |            | used n/15 of the time within 0.021.          | every corner                             |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 15    | The model took the tail and cascode          | medium     | Each side follows x_f + e^(At) (x_0 - x_f)   | CI: model bench at typ in both ranges,   | met; 1.08 dB (4 mA),   |
|       | transients only at the period's end (1.4e-9) |            | inside the period, on the grid and in the    | against the 5-in-64 and 21-in-64         | 2.20 dB (2 mA), CI, in |
|       | and gave each cell one output pole, so its   |            | period mean; skew.sp reads equal-area delays | transistor tones (row excess_agreement)  | doc/model.rst          |
|       | whole excess spur came from a 3.8 ps gap     |            | after holds of 1 to 8 periods and the gates' |                                          |                        |
|       | between the unary cell's two delays.         |            | feedthrough charge; the excess error is      |                                          |                        |
|       |                                              |            | compared bin by bin (doc/model.rst).         |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 16    | Power-up and a change of RANGE were never    | medium     | A start-up pull-down holds the amplifier's   | CI: startup bench at every corner, rows  | met; overshoot 0.000   |
|       | run; a 100 ns supply ramp drove full scale   |            | target low until VBN carries current. A      | startup_overshoot and range_settle       | to 0.002 %, range      |
|       | to 2.2 times its value.                      |            | startup bench ramps the supply and toggles   |                                          | settling 294 to 414 ns |
|       |                                              |            | RANGE both ways.                             |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
| 17    | The flow's slack reader required the setup   | low        | A report without the outputs' falling-edge   | CI: flow bench, rows setup_slack_slow,   | met; slack 0.334 and   |
|       | and hold sections but not the outputs' path  |            | path group fails the reader, and the clock's | setup_slack_fast, hold_slack_slow and    | 0.126 ns (slow), 1.206 |
|       | group captured on the falling edge, which    |            | jitter and duty-cycle error enter as setup   | hold_slack_fast; the reader's test on a  | and 0.097 ns (fast)    |
|       | OpenSTA once dropped silently, and no clock  |            | uncertainty on the half-period path          | report without that path group           |                        |
|       | uncertainty covered jitter or duty-cycle     |            | (doc/flow.rst).                              | (tests/test_flow.py)                     |                        |
|       | error on that half-period path.              |            |                                              |                                          |                        |
+-------+----------------------------------------------+------------+----------------------------------------------+------------------------------------------+------------------------+
