Driver low level held by leakage stalled the DC sweep
=====================================================

The first static run at typ took about 5 s a code, because ngspice fell back
to gmin stepping at every point of the .dc sweep. Bias, array and switches
alone converged in about 50 iterations a point, and one driver alone in
about 20, but a driver on the array did not converge. The driver's PMOS
pull-down stops near its VTP and nothing else carried current at the low
level, so GP or GN low sat where subthreshold leakage balanced, a node of
many gigaohms. The block bench showed the same level still drifting three
cycles after a fall (0.57 V to 0.53 V at the slow corner).

Each output now has a 0.15u/10u PMOS from VDD that feeds the pull-down about
0.55 uA. The low level is held at 0.45 V typ, 0.56 V slow and 0.36 V fast,
the off switch leaks about 1 pA a unit at typ, and the sweep converges
without gmin stepping after its first point. The two bleeds cost about
25 uW for all 19 drivers.

The bleeds and the PMOS pull-downs to VSS were later replaced by pull-downs
to a shared level that follows the tail (driver-low-level.rst), because
the level held this way still crept for about 12 ns after each fall.
