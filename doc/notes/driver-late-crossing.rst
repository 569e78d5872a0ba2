Cross-coupled driver crossed at the top and fell in 3 ns
========================================================

The first copsteer_driver followed the latch with a cross-coupled NOR pair
and two inverters whose NMOS sources returned to a raised low rail, a
diode-connected NMOS with a small PMOS bleed. At typ the reduced copy of
driver_switch.sp (one unary cell, the other drivers as clock load) measured
a crossing of 1.197 V and 0.60 ns from the CLK pin to the crossing. The
falling output waited for the other output to reach VDD, then fell through
a 2u NMOS into the rail, which the shoot-through of the rising stage had
lifted to 0.57 V, so GN took about 3 ns to reach its low level.

The NOR pair and the rail were removed. Each output now has a PMOS
pull-down whose drain is at VSS, which stops near its VTP and so raises the
low level without a bias. The pull-up of one output and the pull-down of the
other share a gate, and the predrivers rise slowly, so the falling edge
waits for the rising one by itself. The same bench then gave 0.20 ns and a
crossing of 1.04 V at typ.
