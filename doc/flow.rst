.. ------------------------------------------------------------------------------
.. flow.rst  the logic's place and route and its timing
.. ------------------------------------------------------------------------------

===================
copsteer logic flow
===================

1 Flow
======

copsteer_logic (rtl/copsteer_logic.sv with copsteer_prdem.sv and
copsteer_lfsr.sv) is placed and routed by the kit's stock OpenROAD flow
(ORFS, platform ihp-sg13g2). ``make flow`` runs flow/run.sh, which calls the
flow's own Makefile with flow/config.mk and works in build/flow. Yosys reads
the SystemVerilog with its built-in read_slang. The script then times the
routed database at each corner in a separate OpenROAD session
(flow/sta.tcl), and flow/figures.py reads the router's and the timer's
reports and prints the figures. A report that is missing or does not parse
stops the bench with an error.

The settings that differ from the platform's defaults are listed in the
table below.

+----------------------------+------------------------------------+------------------------------------------------------+
| Setting                    | Value                              | Reason                                               |
+============================+====================================+======================================================+
| CORNERS                    | slow fast                          | the flow repairs setup and hold at both corners      |
+----------------------------+------------------------------------+------------------------------------------------------+
| SLOW_LIB_FILES             | sg13g2_stdcell_slow_1p08V_125C.lib | the kit's nearest library to the slow corner         |
+----------------------------+------------------------------------+------------------------------------------------------+
| FAST_LIB_FILES             | sg13g2_stdcell_fast_1p32V_m40C.lib | the kit's nearest library to the fast corner         |
+----------------------------+------------------------------------+------------------------------------------------------+
| HOLD_SLACK_MARGIN          | 0.05 ns                            | hold repair aims past zero                           |
+----------------------------+------------------------------------+------------------------------------------------------+
| CORE_UTILIZATION           | 35 %                               |                                                      |
+----------------------------+------------------------------------+------------------------------------------------------+
| PLACE_DENSITY              | 0.60                               |                                                      |
+----------------------------+------------------------------------+------------------------------------------------------+
| CTS_CLUSTER_SIZE           | 8                                  | Liberty's fanout limit of 8 holds on the clock tree  |
+----------------------------+------------------------------------+------------------------------------------------------+
| CTS_BUF_DISTANCE           | 100 um                             | buffers along the root                               |
+----------------------------+------------------------------------+------------------------------------------------------+
| MAKE_TRACKS                | flow/tracks.tcl                    | 0.48 um in x and 0.42 um in y on Metal1 to Metal5,   |
|                            |                                    | on the cells' pin grid                               |
+----------------------------+------------------------------------+------------------------------------------------------+
| FASTROUTE_TCL              | flow/fastroute.tcl                 | layer adjustment 0.3 on Metal2 to Metal5             |
+----------------------------+------------------------------------+------------------------------------------------------+
| FILL_CELLS                 | sg13g2_fill_1 sg13g2_fill_2        | no decap cells                                       |
+----------------------------+------------------------------------+------------------------------------------------------+
| OR_SEED                    | 1                                  | fixed seed of the detailed router                    |
+----------------------------+------------------------------------+------------------------------------------------------+
| NUM_CORES                  | 2                                  | CI shares its 8 cores with ngspice runs              |
+----------------------------+------------------------------------+------------------------------------------------------+

Both libraries lie outside the analog corners. The slow library (1.08 V,
125 C) is slower than the slow corner (1.14 V, -40 C), and the fast library
(1.32 V, -40 C) is faster than the fast corner (1.26 V, 85 C), so setup is
judged pessimistically at slow and hold pessimistically at fast.

2 Constraints
=============

2.1 Clock
---------

The logic is clocked from CLKD, the output of the core's clock buffer
(sg13g2_buf_16), at 250 MHz (4 ns). The same net clocks the 19 driver
latches with no further buffering. The SDC is flow/copsteer_logic.sdc.

Every setup check carries 0.02 ns of clock uncertainty for the jitter of
the host clock. The outputs have only half a period, from the rising edge
to the falling edge at the latches, and that half period is also shortened
by any error in the duty cycle of the host clock and of the clock buffer.
Their setup check therefore carries 0.12 ns, set with
``set_clock_uncertainty -setup -rise_from clkd -fall_to clkd``, which
OpenSTA applies in place of the clock's own uncertainty on that path. Hold
checks carry none, because launch and capture share one edge. The terms
are given in the table below.

+-------------------+---------+------------------------------------------------------------+
| Term              | Value   | Source                                                     |
+===================+=========+============================================================+
| clock_jitter      | 0.02 ns | budget of 2 ps rms on each edge of the host clock. Two     |
|                   |         | independent edges bound a period or a half period, and 7   |
|                   |         | sigma covers all but 1e-12 of them (2 ps x 1.41 x 7)       |
+-------------------+---------+------------------------------------------------------------+
| source_duty_error | 0.08 ns | budget of a host clock duty cycle within 48 to 52 %        |
+-------------------+---------+------------------------------------------------------------+
| buffer_duty_error | 0.02 ns | clock buffer, rounded up from the tone bench (below)       |
+-------------------+---------+------------------------------------------------------------+

The clock buffer's part is read from the tone bench, whose CLK source is
exactly 50 % with 50 ps edges through 50 ohm. ``python3 -m flow.clock_duty
RUN_FOLDER VDD`` takes the shortest high phase of CLKD over the tone window.
On the runs of ``signoff sim signoff/copsteer.toml tone --corner
typ,slow,fast --at hi=0,1 --at dem=0`` of 2026-12-23, on the extracted
array, CLKD's high phase falls short of 2 ns by 15.6 ps at slow, 12.0 ps at
typ and 11.6 ps at fast.

The host clock must therefore keep its duty cycle within 48 to 52 % and its
edge jitter within 2 ps rms.

2.2 Outputs
-----------

Each output u[14:0] and b[3:0] is registered on the rising edge and passes
an sg13g2_buf_1 to its driver latch, which is transparent while CLK is low
and closes on the rising edge. A word must therefore reach the latches before
they open on the falling edge, 2 ns after launch, and must not change at a
latch before it has closed on the next rising edge. The setup check is made
against the falling edge (``-clock_fall -max``) and the hold check against
the rising edge (``-min -add_delay``). OpenSTA would move a ``-clock_fall
-min`` to the falling edge before the launch, and a second output delay
without ``-add_delay`` replaces the first (doc/notes/flow-output-delay-edges.rst).

The output delays are built from the terms in the table below.

+--------------+---------+----------------------------------------------------------------+
| Term         | Value   | Source                                                         |
+==============+=========+================================================================+
| buffer_slow  | 0.20 ns | sg13g2_buf_1, slow library, 0.2 ns input slew, 9 fF load       |
+--------------+---------+----------------------------------------------------------------+
| buffer_fast  | 0.04 ns | sg13g2_buf_1, fast library, smallest slew, 5 fF load           |
+--------------+---------+----------------------------------------------------------------+
| latch_setup  | 0.13 ns | latch window bench, 103 ps at slow, rounded up by its step     |
+--------------+---------+----------------------------------------------------------------+
| latch_hold   | 0.00 ns | latch window bench, -45 ps at fast, rounded up past its step   |
+--------------+---------+----------------------------------------------------------------+
| clock_skew   | 0.03 ns | CLKD at a latch against CLKD at the logic's clk port           |
+--------------+---------+----------------------------------------------------------------+
| output load  | 9 fF    | buf_1 input (2.1 to 2.4 fF) and about 50 um of Metal2          |
+--------------+---------+----------------------------------------------------------------+

The maximum output delay is buffer_slow + latch_setup + clock_skew = 0.36 ns
before the falling edge. The minimum output delay is buffer_fast - latch_hold
- clock_skew = 0.01 ns, which asks each output to change no earlier than
0.01 ns after the rising edge at the clk port. The tone bench's
hold_margin_ps (192 ps at fast on the same runs, and in the CI run R5) is the
transistor view of the same path, with d_cosim's fixed clock-to-output and
no clock tree.

2.3 Inputs
----------

code, dem_en and rst_n come from registers of the host clocked on CLK, which
leads CLKD by the clock buffer. They are driven by an sg13g2_buf_4 with an
input delay of 1.2 ns (maximum) and 0.1 ns (minimum). rst_n is timed for
recovery and removal at its release.

3 Latch window
==============

The latch's setup and hold come from benches/block/latch_window.sp, run by
``signoff sim benches/latch.toml latch_window --corner slow,fast -j 2`` on
2026-12-22 with the schematics of copsteer_driver, copsteer_switch and
copsteer_term. One unary cell (driver, switch, cascoded tail and
terminations with 1 pF loads) has its D driven through an sg13g2_buf_1, and
CLKD comes through sg13g2_buf_4 and sg13g2_buf_16 with 60 fF of wire and the
clock inputs of the other 18 latches. Both polarities of D are swept in 30 ps
steps. The setup is the least lead of D over the falling CLKD that keeps the
GP and GN crossing within 10 ps of its place for an early word. The hold is
the least delay of D after the rising CLKD that keeps GP - GN within 10% of
VDD of its held value until the next falling edge. A negative hold means
that D may change that long before the edge. The results are given in the
table below.

+--------+-------------+------------+----------------------------------+
| Corner | Setup       | Hold       | Clock edge to GP/GN crossing     |
+========+=============+============+==================================+
| slow   | 103 ps      | -79 ps     | 221 to 225 ps                    |
+--------+-------------+------------+----------------------------------+
| fast   | 44 ps       | -45 ps     | 129 to 131 ps                    |
+--------+-------------+------------+----------------------------------+

The bench is outside CI. It took 116 CPU seconds at slow alone, and 281 CPU
seconds (142 s of wall time) for both corners.

4 Results
=========

The figures in the table below are from the flow bench of the CI run R5 of
the datasheet (``make -s flow`` in a clean clone of commit c3b80b4,
2026-12-24). The earlier ``make -s flow`` at commit a5ae2d2 and the CI run R1
(commit e66bdc4) read the same slacks, area and power, since the logic has
not changed. They are taken on the routed database with parasitics extracted
by OpenRCX with the platform's rules. Wire resistance and capacitance are
scaled by 1.1 with the slow library and 0.9 with the fast one, because the
rules hold one nominal corner. Cell and net delays carry a derate of 1.05 late and 0.95
early. Each corner is timed in its own session with its own library alone.

+---------------------+-------------+-----------+----------------------------------------+
| Figure              | Result      | Limit     | Worst path                             |
+=====================+=============+===========+========================================+
| route_violations    | 0           | 0         |                                        |
+---------------------+-------------+-----------+----------------------------------------+
| setup_slack_slow_ns | 0.334 ns    | 0 ns      | code_q[6] to u[9], register to         |
|                     |             |           | register                               |
+---------------------+-------------+-----------+----------------------------------------+
| hold_slack_slow_ns  | 0.126 ns    | 0 ns      | rst_n removal at b[3]                  |
+---------------------+-------------+-----------+----------------------------------------+
| setup_slack_fast_ns | 1.206 ns    | 0 ns      | u[3] register to output, falling edge  |
+---------------------+-------------+-----------+----------------------------------------+
| hold_slack_fast_ns  | 0.097 ns    | 0 ns      | rst_n removal at b[3]                  |
+---------------------+-------------+-----------+----------------------------------------+
| logic_area_um2      | 9495 um2    |           | 665 cells, fill cells not counted      |
+---------------------+-------------+-----------+----------------------------------------+
| logic_cells         | 665         |           | 65 registers                           |
+---------------------+-------------+-----------+----------------------------------------+
| logic_power_mw      | 2.219 mW    |           | typical library                        |
+---------------------+-------------+-----------+----------------------------------------+

The worst slack of each path group is listed in the table below, from the
timing sessions of the same run (build/flow/sta_slow.log and sta_fast.log).
The outputs' setup slack is after the 0.12 ns of uncertainty of section 2.1,
and the other setup slacks after 0.02 ns.

+---------------------------+-----------+-----------+-----------+-----------+
| Group                     | Setup     | Hold      | Setup     | Hold      |
|                           | slow      | slow      | fast      | fast      |
+===========================+===========+===========+===========+===========+
| inputs, with rst_n        | 1.945 ns  | 0.126 ns  | 2.421 ns  | 0.097 ns  |
+---------------------------+-----------+-----------+-----------+-----------+
| outputs to the latches    | 0.786 ns  | 0.649 ns  | 1.206 ns  | 0.281 ns  |
+---------------------------+-----------+-----------+-----------+-----------+
| register to register      | 0.334 ns  | 0.264 ns  | 2.460 ns  | 0.112 ns  |
+---------------------------+-----------+-----------+-----------+-----------+

The power is from report_power at the typical library (1.20 V, 25 C). The
code inputs toggle with an activity of 0.5 a clock, as random code words do,
and dem_en and rst_n are held high, so the PRDEM tree and the LFSR switch on
every clock. d_cosim draws no current, so this figure is not part of the
tone bench's power_mw.

In R5 the flow bench took 211 s of wall time with the three timing sessions,
while ngspice runs of CI shared the cores, and the flow's own steps report
143 s of CPU time (flow.log). The run of commit a5ae2d2 alone took 177 s of
wall time and 229 CPU seconds.

flow/figures.py rejects a report in which either section lacks the path of
the outputs group, in which the outputs' setup path is not captured on the
falling edge or their hold path not on the rising edge, or in which the
outputs' setup path carries no clock uncertainty.

5 Not covered
=============

The flow's own LVS (``make lvs``) fails as installed and is not run. The
flow's GDS is not checked by the kit's KLayout DRC deck, and the logic's
layout is not simulated with the analog blocks. Sign-off judges the logic
through the figures above. The registers are mapped to sg13g2_dfrbpq_1,
whose clock-to-output in the fast library (105.8 ps rise, 106.0 ps fall at
the smallest table entry) is the delay that d_cosim gives the logic's
outputs in the transistor benches.
