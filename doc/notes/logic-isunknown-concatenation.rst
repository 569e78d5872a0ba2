Icarus reports a known concatenation as unknown
===============================================

A fault run of the logic testbench, with the PRDEM tree's random bits held
constant in a copy of the RTL, counted 16051 reset unknowns although every
printed value of u and b was 0 or 1. In Icarus 13, ``$isunknown({u, b})`` can
return 1 after an array element has been read through a variable index, which
the testbench does when it checks the DEM choices. ``$isunknown(u)`` and
``$isunknown(b)`` stay correct, as does a concatenation first copied into a
variable. A short module with one such read followed by the concatenation
reproduces it. The exact trigger was not isolated further.

The testbench now tests u and b each on its own. After the change the same
fault run reports 0 reset unknowns and fails on the DEM checks alone, and the
unchanged RTL reports 0 failures and 0 reset unknowns.
