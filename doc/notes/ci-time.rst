.. ------------------------------------------------------------------------------
.. ci-time.rst  CPU time of the CI run, by bench
.. ------------------------------------------------------------------------------

CI takes nearly twice its CPU budget
====================================

1 Runs and their cost
---------------------

CI runs ``make test`` and then ``signoff run`` on signoff/copsteer.toml and
signoff/array.toml. Its budget is 10,000 CPU seconds of user time, as
``times`` prints it at the end of .ci/run. The last CI run took about
29,000 s, of which about 7,200 s were four full-scale runs that hung for 30
minutes. The ramped sweep of benches/fullscale.sp has since removed that
hang.

The runs of each bench follow from the rows. signoff makes one run for each
corner, each combination of the row's ``at`` parameters and each sample, and
rows that share these share the run. The counts are listed below.

=========  ====  ============================================================
Bench      Runs  Rows and faults that make them
=========  ====  ============================================================
tone       9     3 corners x (2 mA DEM off, 4 mA DEM off, 4 mA DEM on):
                 sfdr, function, function_typ, power
tone_fu3   6     3 corners x 2 ranges: excess_spur_fu3
static     36    3 corners x 12 samples, 2 mA: inl, dnl
settle     3     3 corners, 4 mA: settling, kick_vbn, kick_vbc, gate_settle
startup    6     3 corners x 2 ranges: startup_overshoot, range_settle
fullscale  18    3 corners x 2 ranges for full_scale and the margin rows,
                 and the same six again for each of fault_range_mirror and
                 fault_model_circuit
loop       6     3 corners x 2 ranges: bias_stability
model      5     3 corners with no range (model_sfdr_dem, model_sndr,
                 model_dem_gain), and typ in each range (model_agreement,
                 excess_agreement)
logic      2     logic_bench and logic_reset, and fault_logic
flow       1     the flow rows
cells      72    12 samples x 2 ranges at typ (array_inl), slow and fast
                 (array_inl_corners)
=========  ====  ============================================================

A model run with no range makes four ngspice runs of its own (cells.sp and
skew.sp in each range), and a model run in one range makes four too
(cells.sp and skew.sp in that range, and the tone and tone_fu3 decks at DEM
off), so the 5 model runs hold 20 ngspice runs, 4 of them transistor tones.
The benches tails and unit_ac of signoff/array.toml feed no row. They are
counted below at three corners, which may be more than signoff makes.

Each figure in the table below is the user time of one run at typ (the
static sweep at each corner), on 2026-12-23, with the other simulations on
the machine sharing its cores. The commands were ``/usr/bin/time -v signoff sim signoff/copsteer.toml BENCH
--corner typ --at hi=H`` (and ``--at dem=0`` for tone), ``signoff sim
signoff/array.toml cells --corner typ --at hi=1 --samples 2`` and ``signoff
sim signoff/array.toml tails unit_ac --corner typ``, whose times include
about 5 s of signoff's own set-up, ``make -s logic``, and ``python3 -m pytest
-q tests``. The static runs are ngspice's own analysis time (``rusage all``)
of the nominal 2 mA deck of ``signoff sim signoff/copsteer.toml static
--corner CORNER --samples 0``, run from a copy with one thread. The model
run with no range used a scratch configuration in build/ holding only the
model bench and one row without ``at``. Entries marked (e) are estimates.
The model run in one range is its own block runs in that range, half of the
run with both ranges less its 57 s sweep, plus one tone and one tone_fu3
run. The flow is the 229 s given in doc/flow.rst. The layout row is ``make
-B all`` and ``signoff run signoff/array.toml --only drc,lvs,pex``. pip, the
layout fault and signoff's set-up of each configuration were not measured.

=============================  ====  ===========  ======  ===========  ======
Bench                          Runs  Before       Total   After        Total
                                     CPU s a run  CPU s   CPU s a run  CPU s
=============================  ====  ===========  ======  ===========  ======
tone, 4 mA, DEM off            9     356          3204    356          3204
tone_fu3, 4 mA                 6     396          2376    396          2376
static, typ                    12    126          1512    85           1020
static, slow                   12    206          2472    143          1716
static, fast                   12    111          1332    92           1104
startup, 4 mA                  6     695          4170    47 (e)       282
settle                         3     335          1005    335          1005
model, no range                3     359          1077    301          903
model, one range at typ (e)    2     900          1800    874          1748
fullscale, 2 mA                18    11           198     11           198
loop, 4 mA                     6     10           60      10           60
cells, 4 mA (e)                72    3            216     3            216
tails and unit_ac (e)          6     10           60      10           60
logic                          2     68           136     68           136
flow (e)                       1     229          229     229          229
pytest                         1     228          228     142          142
layout and make all            1     35           35      35           35
Sum                                               20110                14434
=============================  ====  ===========  ======  ===========  ======

The sum before is close to the last CI run less its hung runs (about
21,800 s), and an iteration costs more with eight runs sharing the machine
than with two (doc/notes/tone-run-time.rst). The tone runs, the model's
block runs and the static sweep were known costs. The startup bench was not: doc/notes/startup-level.rst gives about 40 CPU s a
run, and the present deck took 695 s at typ in the 4 mA range. A copy of
that run with ``rusage all`` took 97430 Newton iterations for 2708 accepted
and 411 rejected time points of its 9 us record, 31 iterations a point
against about 3 in the tone runs, so Newton's method labours at almost
every step.

2 Static sweep's hold reference
-------------------------------

In the 2 mA range, the static sweep made a first pass of the ramp before
each of its 16 nibble sweeps, to read VBN for the Newton hold. Each first
pass is a cold start, and a cold start costs about 200 iterations at typ and
fast and about 745 at slow, against about 15 for a step of the sweep. VBN at
the last ramp point read the same to 1 nV at every nibble and every corner
(doc/notes/static-dc-convergence.rst), so benches/static.sp now makes one
first pass a sample, at nibble 0. The clamp (1 pA) and hold (1 nA) limits
are still checked at every recorded point.

The figures of the nominal sweep are given below. They come from the
copies run with one thread, and both decks read every figure the same to
the digits printed. ``signoff sim`` at typ also read the same before and
after, with INL and DNL of 1.0732e-05 and 6.46e-07 LSB, which differ from the
copies' by less than the Newton tolerance.

======  ===========  ===========  =======  ============  ========  ==============
Corner  inl_lsb      dnl_lsb      lsb_ua   gate_split_v  hold_na   hold_shift_lsb
======  ===========  ===========  =======  ============  ========  ==============
typ     1.10666e-05  1.0099e-06   7.82445  0.473159      0.134318  0.000552436
slow    1.27413e-05  1.96795e-06  7.81028  0.363769      0.435257  0.00179017
fast    1.07306e-05  9.6191e-07   7.83365  0.582456      0.198488  0.000816362
======  ===========  ===========  =======  ============  ========  ==============

The iterations of each run are listed below.

======  ==========  =========  ===============  ==============
Corner  Iterations  CPU s      Iterations       CPU s
        before      before     after            after
======  ==========  =========  ===============  ==============
typ     10682       126        7357             85
slow    27776       206        16332            143
fast    12186       111        8824             92
======  ==========  =========  ===============  ==============

The whole mismatch set of each corner was run with the new deck, by
``signoff sim signoff/copsteer.toml static --corner CORNER --samples 12 -j
2``. Every sweep of the 36 samples ran without a restart, and the worst
figures, given below, are those that the deck with 16 first passes gave in
doc/notes/static-dc-convergence.rst (driver 0.15u/10u, 2 mA). The CPU time is
the user time of each command, 3088 s for the 36 samples against the 3840 s
that the table above gives from the nominal runs.

======  =================  =================  =========  ==========
Corner  Worst INL (LSB)    Worst DNL (LSB)    Largest    CPU s for
                                              hold (nA)  12 samples
======  =================  =================  =========  ==========
typ     0.331 (sample 10)  0.221 (sample 3)   0.411      716
slow    0.395 (sample 10)  0.266 (sample 3)   0.436      1473
fast    0.285 (sample 10)  0.189 (sample 3)   0.453      899
======  =================  =================  =========  ==========

The 17 cold starts left still take about three quarters of a sample at
slow. A start at 0.1 % of the reference current in place of 1 %, with six
ramp points, cut the cold start at slow from 772 to 450 iterations, but
raised it from 208 to 325 at typ and from 203 to 224 at fast, and was not
taken. It would save about 300 CPU s a CI run, and every draw would have to
be run again to show that it converges.

3 Logic tests
-------------

tests/test_logic.py ran both Icarus benches to check that they print no
failures and no unknowns after reset, about 70 CPU s. The logic bench of CI
runs the same benches and its rows logic_bench and logic_reset judge the
same figures, so that test was removed. The tests of the RTL against the
model and of the d_cosim link stay. pytest then took 142 CPU s against 228
s before.

4 Model's cells deck
--------------------

benches/model/cells.sp solves the operating point 11 times, once for the op
and again for each of its 8 ac and 2 noise analyses, because ngspice starts
each of them from cold. Each solve took 280 iterations, of which the first
100 were a direct Newton attempt that failed before dynamic gmin stepping
found the point. The deck now skips that attempt (``optran 0 1 1 0 0 0``),
and each solve takes 179 iterations. The model run with no range at typ
(the scratch configuration above) printed all its 57 figures the same
before and after, but hold_shift_unary_lo_ps and hold_shift_unary_hi_ps,
which moved by 2e-8 and 7e-9 ps and come from skew.sp, which did not
change. It took 301 CPU s against 359 s (its own cpu_s 299 s against 358 s,
with the machine's load not the same in the two runs). Copies of the 4 mA cells run at slow and fast, before and after,
printed their 41 figures the same and took 3685 and 2981 iterations before,
2574 and 1870 after.

5 Startup bench's solver
------------------------

The startup bench's Newton iterations come from KLU. A copy of the typ,
4 mA run with Sparse 1.3 in place of KLU, and nothing else changed, took
4980 iterations for 2043 accepted and 97 rejected time points, 2.4 a point,
and 42 s of analysis time against 702 s with KLU. The first 1.5 us alone
took 15003 iterations with KLU and 1228 with Sparse. Its figures, read by
measure/startup.py from both copies, are given below.

=====================  ========  ========
Figure                 KLU       Sparse
=====================  ========  ========
startup_overshoot_pct  0.00137   0.00137
startup_settle_ns      767.0     767.6
range_settle_ns        373.6     373.9
range_settle_down_ns   283.7     290.9
range_settle_up_ns     373.6     373.9
level_error_pct        0.355     0.355
=====================  ========  ========

The largest move, 7.2 ns in range_settle_down_ns, is 0.7 % of the 1000 ns
limit. benches/startup.sp now solves with Sparse. The table's 47 s adds
signoff's own set-up of about 5 s to the copy's analysis time, and the
other corners were not timed.

6 Tried and not kept
--------------------

- KLU in the model's skew.sp read every delay the same to 2e-5 ps and every
  charge to 1e-7 fC at typ and fast, and saved 7 % at typ (102 s to 95 s).
  At fast it reported a singular matrix at node t14 and needed gmin stepping
  for its operating point, which Sparse reaches directly, so the deck keeps
  Sparse for about 60 s a CI run.
- The tone decks' first operating point at fast took 233 iterations and
  1.5 s in a copy of the deck, so it costs nothing worth saving.
- Sparse in the settle bench, which takes about 2.7 Newton iterations a
  time point with KLU, cut a copy of the typ run from 326 to 280 s, but
  measure/settling.py then found the output not settled at the end of the
  hold, so the deck keeps KLU. Why the two solvers part there has not been
  traced.

7 What is left
--------------

CI now needs about 14,400 CPU seconds by the table, about 4,400 s over its
budget. The CI run of commit c3b80b4 (2026-12-24, from 01:34 UTC), with
every saving above and the bias's trim amplifier, took 13,970 s of user
and 92 s of system time by ``times`` and 2064 s of wall time on 8 cores. The tone and tone_fu3 runs, with the model's four transistor tones,
take about 7,100 s, and doc/notes/tone-run-time.rst records why their step
control stays. The static sweep takes 3,100 to 3,800 s, some 60 % of it in
cold starts. The item stands in signoff/pending as ci:cpu_budget.
