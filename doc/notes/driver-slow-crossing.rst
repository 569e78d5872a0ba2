Crossing too low for the tail at the slow corner
================================================

With 2u predrivers and 8u output pull-ups the driver crossed at 1.00 V at
the slow corner (ss, -40 C, 1.14 V) in the reduced copy of
driver_switch.sp, and the tail node T of the switching cell fell to 0.543 V
during the transition, below the 0.56 V that the stack is budgeted for.
At that crossing both switches share the current and each needs a VGS near
0.5 V.

The predriver PMOS was cut to 0.6u, so P and N rise slowly and the falling
gate edge starts later, and the pull-ups were raised to 12u with 3u
predriver NMOS, so the rising edge is nearly complete by then. The crossing
rose to 1.064 V and T stayed above 0.573 V at the slow corner, and the
delay went from 0.27 ns to 0.26 ns.
