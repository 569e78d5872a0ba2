.. ------------------------------------------------------------------------------
.. excess-spur-fit.rst  sign ambiguity of the excess spur's delay fit
.. ------------------------------------------------------------------------------

Sign ambiguity of the excess spur's delay fit
=============================================

The first cut of measure.spectrum.fit_zero_order_hold searched the delay over
the whole record. A tone delayed by half its period fits as well with its gain
negated, so on a record with one large glitch (a test case with a 20 mV dip on
OUTP) the fit chose a negative gain and the tone bench stopped with "output
falls with the code".

The delay is now sought within one sample either way, which the benches' output
delay never leaves, and a negative gain still fails the measurement. The test
cases of tests/test_spectrum.py and tests/test_tone.py cover delays of 37, -37
and 60.3 grid points and the glitch case.
