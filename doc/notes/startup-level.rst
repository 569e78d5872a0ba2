.. ------------------------------------------------------------------------------
.. startup-level.rst  start-up rows blind to a wrong settled level
.. ------------------------------------------------------------------------------

Start-up rows passed a RANGE that did nothing
=============================================

1 Cause
-------

The startup bench powers the core up at full scale and then toggles RANGE
both ways, and measure/startup.py cuts the record into three windows at the
RANGE edges. Overshoot and settling were both taken against the last sample
of each window, so a window that never moved read a settling of 0 ns, and a
start-up that landed at the wrong current still read its own end as final.
Neither row could fail for a wrong level.

2 Fix
-----

The measurement now reads the range of the run from SIGNOFF_HI and fails
the run when a window's final current is more than 3 % from its range's
nominal full scale (4 mA or 2 mA), or when the ratio of two successive
windows is more than 3 % from the 0.5 or 2 that the RANGE edge asks for. A
failed measurement gives no figure, so both start-up rows fail with it. It
prints each window's final current (fs_first_ma, fs_second_ma, fs_third_ma)
and the worst level error (level_error_pct), and names range_settle_down_ns
and range_settle_up_ns by the direction of the change in either range. The
start-up rows of signoff/copsteer.toml now run in both ranges.

3 Runs
------

Every run below was made on 2026-12-23 at the slow corner, with the
extracted array and the other blocks from their schematics, with the deck
and measurement of commit 8df6eed. The design was run with ``signoff sim signoff/copsteer.toml startup
--corner slow --at hi=0,1 -j 1``. For the blind case the same command was
run on a temporary copy of benches/startup.sp in which the core's RANGE pin
was held at its starting level (``v(vdd)*{hi}``) while the measured RANGE
node still toggled, so the bias never saw the change. The copy was not
kept. The old measurement was rerun on the blind case's tables from commit
26622b4. The results are given in the table below.

+------------------------------+------------+------------+------------+------------+------------+
| Case                         | hi         | Windows    | Overshoot  | Range      | Verdict    |
|                              |            | (mA)       | (%)        | settle (ns)|            |
+==============================+============+============+============+============+============+
| design, new measurement      | 0          | 1.9916,    | 0          | 294.7      | both rows  |
|                              |            | 3.9804,    |            |            | met        |
|                              |            | 1.9916     |            |            |            |
+------------------------------+------------+------------+------------+------------+------------+
| design, new measurement      | 1          | 3.9804,    | 0.0023     | 293.5      | both rows  |
|                              |            | 1.9916,    |            |            | met        |
|                              |            | 3.9805     |            |            |            |
+------------------------------+------------+------------+------------+------------+------------+
| RANGE held, old measurement  | 0          | 1.9916 in  | 0.000      | 0          | both rows  |
|                              |            | every one  |            |            | met        |
+------------------------------+------------+------------+------------+------------+------------+
| RANGE held, old measurement  | 1          | 3.9805 in  | 0.000      | 0          | both rows  |
|                              |            | every one  |            |            | met        |
+------------------------------+------------+------------+------------+------------+------------+
| RANGE held, new measurement  | 0          | 1.992 in   | none       | none       | both rows  |
|                              |            | window 1   |            |            | fail       |
+------------------------------+------------+------------+------------+------------+------------+
| RANGE held, new measurement  | 1          | 3.980 in   | none       | none       | both rows  |
|                              |            | window 1   |            |            | fail       |
+------------------------------+------------+------------+------------+------------+------------+

With RANGE held the new measurement stops with "window 1 ends at 3.980 mA,
+99.0 % from the 2 mA of its range" at hi=1 and "window 1 ends at 1.992 mA,
-50.2 % from the 4 mA of its range" at hi=0, and signoff reports both rows
as not measured. The worst level error of the design is 0.49 % in both
ranges. Each run took about 40 CPU s.
