* ------------------------------------------------------------------------------
* copsteer.spice  copsteer DAC with its logic
* ------------------------------------------------------------------------------

.subckt copsteer VDD VDDOP VDDON VSS IREF RANGE DEM_EN RST_N CLK
+ D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN

xcore VDD VDDOP VDDON VSS IREF RANGE CLK
+ U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14
+ B0 B1 B2 B3 OUTP OUTN CLKD copsteer_core

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* Vectors are listed most significant bit first. Digital nets carry a logic_
* prefix because ngspice folds case, so u7 would be the analog net U7. The logic is clocked from
* CLKD, the clock buffer's last stage, and its outputs move one fast-corner
* kit flip-flop clock-to-output after that edge.
abridge_in [D7 D6 D5 D4 D3 D2 D1 D0 DEM_EN RST_N CLKD]
+ [logic_code7 logic_code6 logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_dem_en logic_rst_n logic_clk]
+ logic_input
alogic [logic_code7 logic_code6 logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_dem_en logic_rst_n logic_clk]
+ [logic_b3 logic_b2 logic_b1 logic_b0 logic_u14 logic_u13 logic_u12 logic_u11 logic_u10 logic_u9 logic_u8 logic_u7 logic_u6 logic_u5 logic_u4 logic_u3 logic_u2 logic_u1 logic_u0]
+ logic_cosim
abridge_out [logic_b3 logic_b2 logic_b1 logic_b0 logic_u14 logic_u13 logic_u12 logic_u11 logic_u10 logic_u9 logic_u8 logic_u7 logic_u6 logic_u5 logic_u4 logic_u3 logic_u2 logic_u1 logic_u0]
+ [B3 B2 B1 B0 U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1 U0]
+ logic_output

* sg13g2_dfrbpq_1 CLK to Q, the register the flow maps to, fast library,
* 18.6 ps slew and 1 fF load
.model logic_cosim d_cosim simulation="ivlng" delay=105.849p
+ sim_args=["$ROOT/build/rtl/copsteer_logic_cosim.vvp"]

* Bridge delays default to 1 ns, so every value is given.
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p

.ends copsteer
