Tone run took over 40 minutes
=============================

The first tone run at typ was stopped after 45 minutes. A 24 ns piece of it
took 5470 time points, because `.tran 5p` also capped the time step at 5 ps,
and each Newton iteration cost about 13 ms of device evaluation for some
1900 PSP transistors. The array then still had one switch slice per unit,
510 devices of the 1900.

The switch became one cell per current cell with a units parameter (one
2.5u/0.5u finger per unit), which keeps the current density and removes 472
devices. The deck gives the time step a 100 ps ceiling and uses reltol 1e-3.
At typ, reltol 1e-3 and 1e-4 gave SFDR of 54.96 and 54.95 dBc, sample errors
of 0.0127 LSB both, and power of 5.419 and 5.421 mW; the run now takes
about 9 CPU minutes. ngspice lowers trtol to 1 whenever XSPICE devices are
present, so trtol cannot buy larger steps here.
