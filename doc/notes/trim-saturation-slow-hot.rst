.. ------------------------------------------------------------------------------
.. trim-saturation-slow-hot.rst  the bias trim out of range at ss, 1.14 V, 85 C
.. ------------------------------------------------------------------------------

The bias trim saturates at slow process, 1.14 V and 85 C
========================================================

1 What was seen
===============

Slow process at 1.14 V and 85 C is allowed by the specification's ranges and
is neither a locked corner nor one of the crossings of doc/crossings.rst. The
full-scale runs R8 of the datasheet ran the full-scale bench there, with
worst-case and with best-case passives, in both ranges. At code 255 the trim
amplifier's output Y sits at 0.10 to 0.11 V, against 0.36 to 0.46 V at the
three locked corners in the same runs. The figures below are R8's.

+--------------------------+------------------+------------------+-------+
| Figure                   | 2 mA, wcs / bcs  | 4 mA, wcs / bcs  | Limit |
+==========================+==================+==================+=======+
| Y                        | 0.105 / 0.100 V  | 0.109 / 0.107 V  |       |
+--------------------------+------------------+------------------+-------+
| MIDA - MIDT              | +29.2 / +32.3 mV | +27.9 / +29.3 mV | 5 mV  |
+--------------------------+------------------+------------------+-------+
| unit cascode margin      | 75.9 / 92.4 mV   | 9.7 / 24.4 mV    | 50 mV |
+--------------------------+------------------+------------------+-------+
| reference cascode margin | 59.0 / 73.6 mV   | -0.8 / 12.1 mV   | 50 mV |
+--------------------------+------------------+------------------+-------+
| full-scale error         | 1.04 / 0.84 %    | 1.90 / 1.50 %    | 0.7 % |
+--------------------------+------------------+------------------+-------+
| IREF pin                 | 0.848 / 0.830 V  | 0.891 / 0.874 V  |       |
+--------------------------+------------------+------------------+-------+

The limits are the project's rows mid_error, cas_margin, ref_cas_margin and
full_scale_budget. The specification's full_scale limit of 3 % holds.

2 Cause
=======

The trim can only sink current from VBN, through Mx, and Y near 0.1 V leaves
Mx without gate drive, so the trim has reached the end of its range and has
no gain left. MIDA then sits where the fast path alone holds it, about 30 mV
above MIDT, and VBC and the IREF pin rise with it, which takes the cascodes'
VDS. That Mx carries next to nothing is read from Y; its current and the
currents of Mp2 and Md were not saved in R8, so why the sink that Md's
missing fingers leave for Mx runs out at this corner has not been traced.

Of the 1.90 % full-scale error, 1.36 % is the testbench's IREF source, whose
current falls as tanh of the voltage across it over 0.1 V, with 0.249 V
across it there (datasheet section 3).

3 Fix
=====

None yet. The circuit is unchanged, and the four rows stand in
signoff/pending. No attempt has been made.
