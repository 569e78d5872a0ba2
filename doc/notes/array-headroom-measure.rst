Output conductance hid the headroom figure
==========================================

The first typ run of array_dc.sp found full scale 0.1% below its value at the
0.65 V operating point already at a tail voltage of 0.58 V. Both devices of
every unit were still saturated there. Each unit has about 4.8 Mohm of output
resistance, so the 255 units lose 0.1% of full scale within 70 mV of tail
voltage, and the figure measured that slope rather than the loss of
saturation.

The bench now fits a line through full scale at the operating point and
0.1 V above it, and reports t_min where full scale falls 0.1% under that
line. In the high range t_min is 0.42 V at typ and 0.45 V at slow, against
the 0.56 V the tail node keeps at slow. The old figure is still printed as
t_drop.
