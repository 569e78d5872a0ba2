.. ------------------------------------------------------------------------------
.. model-step-timing.rst  cell delays of the error model and its even harmonics
.. ------------------------------------------------------------------------------

Cell delays of the error model and its even harmonics
=====================================================

Once the error model carried its state-space transient inside the period,
the model bench compared it with the transistor tones bin by bin at typ
(``signoff sim signoff/copsteer.toml model --corner typ --at hi=1 -j 1`` and
``--at hi=0``, 2026-12-23, extracted array). The largest spurs agreed within
0.94 dB (4 mA) and 2.76 dB (2 mA), but the model's second harmonic did not:
bin 10 of the 5-in-64 tone's excess error read -89.8 dBc (4 mA) and
-85.1 dBc (2 mA) in the model against -108.8 and -101.3 dBc on the
transistors, and bin 22 of the 21-in-64 tone (its image) -78.5 and -73.9 dBc
against -86.6 and -92.6 dBc. The largest spur before the change, -79.3 dBc
at 2 mA, had come from the same term.

Cause
-----

With the equal-area delays in place of the half-current crossings,
``skew.sp`` still put each cell's step down 1.1 ps (4 mA) and 1.9 ps (2 mA)
ahead of its step up, and an error that keeps its sign when the step changes
its sign is an even harmonic. Setting the two directions equal in the model
brought bin 10 to -111.3 and -102.6 dBc, so the gap was the whole term. The
bench stepped up first, from the operating point, and down one period later.
A switch's falling gate lands slowly (row gate_settle), so a gate that fell
one period ago starts its next rise nearer the threshold, and the cell
switches earlier. In a scratch copy of ``skew.sp`` that stepped both ways
after holds of 1 and 3 periods (typ, 2 mA), the unary cell switched at
292.4 ps after one period and 294.0 ps after three going up, against
294.1 ps from the operating point, and at 292.2 and 293.3 ps going down. The
gap was therefore mostly the hold.

The delays also moved with the transient's time step. At typ, 2 mA, a 100 ps
ceiling on the step put the unary cell's delays 2 to 3 ps below those of a
20 ps ceiling, and its change from a hold of 1 period to 8 at 1.05 ps
against 1.43 ps. reltol 1e-4 with a 50 ps ceiling gave 1.41 ps.

Fix
---

``skew.sp`` steps each direction after holds of 1, 2, 3 and 8 periods with
a 20 ps ceiling on the time step, and the model interpolates each step's
delay in the hold since the cell's own last step (doc/model.rst, section 1).
With the model bench's run of ``signoff sim signoff/copsteer.toml model
--corner typ -j 1`` (2026-12-23) bin 10 of the 5-in-64 tone reads
-105.0 dBc (4 mA) and -99.3 dBc (2 mA), and bin 22 of the 21-in-64 tone
-95.1 and -91.5 dBc.

Attempts
--------

Each attempt below was evaluated on the same transistor tones at typ, of the
two runs named first, with the block-run parameters of its own ``skew.sp``.
Figures are the worst bin's difference on the 5-in-64 and 21-in-64 tones.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - 4 mA, 5 and 21 in 64
     - 2 mA, 5 and 21 in 64
   * - 1
     - state-space transient, equal-area delays with one step each way,
       feedthrough (the bench runs)
     - 0.94, 0.76 dB
     - 2.76, 2.67 dB
   * - 2
     - delays after holds of 1, 3 and the operating point, 50 ps ceiling
       (scratch deck)
     - 0.86, 0.16 dB
     - 2.28, 0.55 dB
   * - 3
     - holds of 1, 2, 3 and 8, 20 ps ceiling (the design, from the model
       bench's own run)
     - 0.98, 0.02 dB
     - 2.41, 0.74 dB
   * - 4
     - attempt 3 with the joining side's feedthrough taken at each hold and
       the rest of the falling gate's charge fed to the leaving side over
       the following periods
     - not run
     - 2.55, 0.62 dB

Attempt 4 did not lower the worst figure and was not kept. Attempts 2 and 3
differ by 0.1 dB on the worst bin at 2 mA. Attempt 3 is kept because its
second harmonics lie within 2 dB of the transistors' at 2 mA, where those of
attempt 2 stood 8.7 and 8.5 dB above them. Bin 22 of the 21-in-64 tone now matches in
size but not in sign (-75 degrees against 109), so the gap of 0.25 ps that
is left between the directions may be of the wrong sign.

What is left
------------

The worst bin is the third harmonic of the 5-in-64 tone at 2 mA, bin 15,
2.41 dB above the transistors. The state-space term alone gives -79.6 dBc at
29 degrees there, against -79.5 dBc at 11 degrees on the transistors, and
the feedthrough adds -81.7 dBc at -47 degrees. That part comes from the
binary cells, whose switches feed 1.20, 1.02, 0.93 and 0.89 fC a unit (1, 2,
4 and 8 units) against 0.87 fC for the unary cell, so that each carry leaves
a glitch. The same term sets bins 27, 29 and 31, which the model meets
within 0.2, 1.9 and 0.1 dB, and without it they fall 8 to 15 dB below the
transistors, so it stays.
