# ------------------------------------------------------------------------------
# copsteer_logic.sdc  timing constraints of the DEM logic
# ------------------------------------------------------------------------------

current_design copsteer_logic

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# clk is CLKD, the output of the core's clock buffer, which also clocks the
# 19 driver latches with no further tree.
set clk_period 4.0
create_clock -name clkd -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_16 [get_ports clk]

# Host clock jitter, budgeted as 2 ps rms an edge, counts against every
# setup check, over a whole period or half of one.
set clock_jitter 0.02
set_clock_uncertainty -setup $clock_jitter [get_clocks clkd]

# The outputs have from a rising edge to the next falling one, which the
# duty-cycle error of the host clock and of the clock buffer shortens as
# well. The inter-clock value replaces the one above on that path alone.
set source_duty_error 0.08
set buffer_duty_error 0.02
set_clock_uncertainty -setup -rise_from [get_clocks clkd] -fall_to [get_clocks clkd] \
  [expr {$clock_jitter + $source_duty_error + $buffer_duty_error}]

# ------------------------------------------------------------------------------
# Output path to the driver latches (ns)
# ------------------------------------------------------------------------------

# sg13g2_buf_1 between each output and its latch, 0.2 ns input slew, 9 fF,
# from the flow's slow and fast libraries
set buffer_slow  0.20
set buffer_fast  0.04
# latch_window bench at slow and fast (103 ps and -45 ps), rounded up by
# its 30 ps step
set latch_setup  0.13
set latch_hold   0.00
# CLKD at the latches against CLKD at the clk port, along 300 um of wire
set clock_skew   0.03
# buf_1 input and about 50 um of Metal2 to it (pF)
set output_load  0.009

set outputs [get_ports {u[*] b[*]}]
set_load $output_load $outputs

# The latches open on the falling edge, so the setup check is against it.
set_output_delay -clock clkd -clock_fall -max \
  [expr {$buffer_slow + $latch_setup + $clock_skew}] $outputs

# The latches close on the rising edge that launches the next word, so the
# hold check must stay on that edge. A -clock_fall -min would move it to the
# falling edge before, and without -add_delay it would replace the -max.
set_output_delay -clock clkd -min -add_delay \
  [expr {$buffer_fast - $latch_hold - $clock_skew}] $outputs

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# code, dem_en and rst_n come from registers of the host on CLK, which leads
# CLKD by the clock buffer.
set inputs [get_ports {code[*] dem_en rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_input_delay -clock clkd -max 1.20 $inputs
set_input_delay -clock clkd -min 0.10 $inputs
