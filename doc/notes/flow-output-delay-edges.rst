OpenSTA drops the setup check of a falling-edge output delay
============================================================

The outputs u and b are launched on the rising edge of CLKD and captured by
driver latches that open on the falling edge and close on the next rising
edge. The first form of the constraint wrote the setup budget with
``set_output_delay -clock_fall -max`` and then the hold budget with a plain
``set_output_delay -min`` on the same ports. On a one-register netlist in
OpenSTA the second command replaced the first, and ``report_checks -path_delay
max`` to the output listed no path, so the setup check was silently gone.

Writing the hold budget with ``-clock_fall -min`` instead, as a pair with the
``-max``, kept both checks but moved the hold check to the falling edge. The
timer then compared data launched at 4 ns with the falling edge at 2 ns and
reported 2.11 ns of hold slack, which says nothing about the latches closing
on the rising edge.

The SDC now gives the hold budget with ``-min -add_delay`` on the rising edge
and the setup budget with ``-clock_fall -max``. The routed reports show the
setup check against the falling edge at 2 ns and the hold check against the
rising edge at 0 ns, on every output.
