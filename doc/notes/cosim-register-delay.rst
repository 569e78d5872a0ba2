.. ------------------------------------------------------------------------------
.. cosim-register-delay.rst  d_cosim delay of the wrong flip-flop
.. ------------------------------------------------------------------------------

d_cosim delay of the wrong flip-flop
====================================

d_cosim gave the logic's outputs the fast-corner clock-to-output of
sg13g2_dfrbp_1 (118.7 ps), but the stock flow maps the output registers to
sg13g2_dfrbpq_1, whose clock-to-output in the same library and table entry is
105.8 ps rising and 106.0 ps falling. The tone bench's hold_margin_ps therefore
read about 13 ps high.

The model card in spice/copsteer.spice now carries delay=105.849p, the rising
delay of sg13g2_dfrbpq_1, the earlier of its two edges. In the CI run of
2026-12-22 at 09:42 UTC hold_margin_ps read 182 to 211 ps over the corners, on
the extracted array.
