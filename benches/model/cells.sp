copsteer model cells bench
* ------------------------------------------------------------------------------
* cells.sp  small-signal parameters, capacitances and noise of the cells
* ------------------------------------------------------------------------------

.param hi=1

* supplies
vdd   vdd   0 {vdd}
vddop vddop 0 {vdd}
vddon vddon 0 {vdd}
vss   vss   0 0

* reference and range pin as on the tone bench
biref  vdd  iref i=100u*tanh((v(vdd)-v(iref))/0.1)
rref   iref vss  2meg
cref   iref vss  1p
vrange range_source 0 {hi*vdd}
rrange range_source range 50

xbias  iref range vbn vbc vdd vss copsteer_bias
xarray t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 vbn vbc vss copsteer_array

* code 129: unary cells 0 to 7 and the 1-unit cell on OUTP, the rest on OUTN.
* The latches are transparent with CLK low, so each driver holds its level.
vclk  clk  0 0
von   don  0 {vdd}
voff  doff 0 0
xdrv0  don  clk gp0  gn0  vdd vss copsteer_driver
xdrv1  don  clk gp1  gn1  vdd vss copsteer_driver
xdrv2  don  clk gp2  gn2  vdd vss copsteer_driver
xdrv3  don  clk gp3  gn3  vdd vss copsteer_driver
xdrv4  don  clk gp4  gn4  vdd vss copsteer_driver
xdrv5  don  clk gp5  gn5  vdd vss copsteer_driver
xdrv6  don  clk gp6  gn6  vdd vss copsteer_driver
xdrv7  don  clk gp7  gn7  vdd vss copsteer_driver
xdrv8  doff clk gp8  gn8  vdd vss copsteer_driver
xdrv9  doff clk gp9  gn9  vdd vss copsteer_driver
xdrv10 doff clk gp10 gn10 vdd vss copsteer_driver
xdrv11 doff clk gp11 gn11 vdd vss copsteer_driver
xdrv12 doff clk gp12 gn12 vdd vss copsteer_driver
xdrv13 doff clk gp13 gn13 vdd vss copsteer_driver
xdrv14 doff clk gp14 gn14 vdd vss copsteer_driver
xdrv15 don  clk gp15 gn15 vdd vss copsteer_driver
xdrv16 doff clk gp16 gn16 vdd vss copsteer_driver
xdrv17 doff clk gp17 gn17 vdd vss copsteer_driver
xdrv18 doff clk gp18 gn18 vdd vss copsteer_driver

* switches sized by cell weight
xsw0  t0  gp0  gn0  outp outn vss copsteer_switch units=16
xsw1  t1  gp1  gn1  outp outn vss copsteer_switch units=16
xsw2  t2  gp2  gn2  outp outn vss copsteer_switch units=16
xsw3  t3  gp3  gn3  outp outn vss copsteer_switch units=16
xsw4  t4  gp4  gn4  outp outn vss copsteer_switch units=16
xsw5  t5  gp5  gn5  outp outn vss copsteer_switch units=16
xsw6  t6  gp6  gn6  outp outn vss copsteer_switch units=16
xsw7  t7  gp7  gn7  outp outn vss copsteer_switch units=16
xsw8  t8  gp8  gn8  outp outn vss copsteer_switch units=16
xsw9  t9  gp9  gn9  outp outn vss copsteer_switch units=16
xsw10 t10 gp10 gn10 outp outn vss copsteer_switch units=16
xsw11 t11 gp11 gn11 outp outn vss copsteer_switch units=16
xsw12 t12 gp12 gn12 outp outn vss copsteer_switch units=16
xsw13 t13 gp13 gn13 outp outn vss copsteer_switch units=16
xsw14 t14 gp14 gn14 outp outn vss copsteer_switch units=16
xsw15 t15 gp15 gn15 outp outn vss copsteer_switch units=1
xsw16 t16 gp16 gn16 outp outn vss copsteer_switch units=2
xsw17 t17 gp17 gn17 outp outn vss copsteer_switch units=4
xsw18 t18 gp18 gn18 outp outn vss copsteer_switch units=8

* terminations and 1 pF MIM loads
xterm  outp outn vddop vddon vss copsteer_term
xloadp outp vss cap_cmim w=25.82u l=25.82u
xloadn outn vss cap_cmim w=25.82u l=25.82u

* AC probes, one switched on at a time
iprobe_t0   0 t0            dc 0 ac 0
iprobe_t15  0 t15           dc 0 ac 0
iprobe_t16  0 t16           dc 0 ac 0
iprobe_t17  0 t17           dc 0 ac 0
iprobe_t18  0 t18           dc 0 ac 0
iprobe_mid  0 @UNIT_MID@    dc 0 ac 0
iprobe_outp 0 outp          dc 0 ac 0
iprobe_outn 0 outn          dc 0 ac 0

* A lone termination with 1 mA through it shows whether rppd makes noise.
xcheck  check check_n vddcheck vddcheck vss copsteer_term
vcheck  vddcheck 0 {vdd}
icheck  check vss dc 1m
rcheck  check_n vss 1meg

* input source that .noise asks for, away from the circuit
vnoise  noise_in 0 dc 0 ac 1
rnoise  noise_in 0 1k

* KLU breaks .noise
.options sparse reltol=1e-4

* Every ac and noise analysis below solves the operating point again from
* cold. Newton's method from the start values fails there after 100
* iterations before gmin stepping takes over, so it is skipped (noopiter),
* which cuts each solve from 280 to 180 iterations and leaves the figures
* as they were. The transient operating point is off, because model.blocks
* fails a run that falls back to it in any case.
.control
optran 0 1 1 0 0 0
op
let i_p        = -i(vddop)
let i_n        = -i(vddon)
let v_outp     = v(outp)
let v_outn     = v(outn)
let v_t0       = v(t0)
let v_t15      = v(t15)
let v_mid      = v(@UNIT_MID@)
let r_check    = (v(vddcheck) - v(check)) / 1m
echo "i_p_a = $&i_p"
echo "i_n_a = $&i_n"
echo "v_outp_v = $&v_outp"
echo "v_outn_v = $&v_outn"
echo "v_t0_v = $&v_t0"
echo "v_t15_v = $&v_t15"
echo "v_mid_v = $&v_mid"
echo "r_check_ohm = $&r_check"

* small-signal parameters of one unit and of the on switches
let cas_id   = @@UNIT_CAS@[ids]
let cas_gm   = @@UNIT_CAS@[gm]
let cas_gmb  = @@UNIT_CAS@[gmb]
let cas_gds  = @@UNIT_CAS@[gds]
let src_id   = @@UNIT_SRC@[ids]
let src_gm   = @@UNIT_SRC@[gm]
let src_gds  = @@UNIT_SRC@[gds]
let sw1_id   = @n.xsw15.xmsp.nsg13_lv_nmos[ids]
let sw1_gm   = @n.xsw15.xmsp.nsg13_lv_nmos[gm]
let sw1_gmb  = @n.xsw15.xmsp.nsg13_lv_nmos[gmb]
let sw1_gds  = @n.xsw15.xmsp.nsg13_lv_nmos[gds]
let sw16_id  = @n.xsw0.xmsp.nsg13_lv_nmos[ids]
let sw16_gm  = @n.xsw0.xmsp.nsg13_lv_nmos[gm]
let sw16_gmb = @n.xsw0.xmsp.nsg13_lv_nmos[gmb]
let sw16_gds = @n.xsw0.xmsp.nsg13_lv_nmos[gds]
echo "cas_id_a = $&cas_id"
echo "cas_gm_s = $&cas_gm"
echo "cas_gmb_s = $&cas_gmb"
echo "cas_gds_s = $&cas_gds"
echo "src_id_a = $&src_id"
echo "src_gm_s = $&src_gm"
echo "src_gds_s = $&src_gds"
echo "sw1_id_a = $&sw1_id"
echo "sw1_gm_s = $&sw1_gm"
echo "sw1_gmb_s = $&sw1_gmb"
echo "sw1_gds_s = $&sw1_gds"
echo "sw16_id_a = $&sw16_id"
echo "sw16_gm_s = $&sw16_gm"
echo "sw16_gmb_s = $&sw16_gmb"
echo "sw16_gds_s = $&sw16_gds"

* admittance at each probed node, 1 A in at 100 MHz
alter @iprobe_t0[acmag] = 1
ac lin 1 100meg 100meg
let y = 1 / v(t0)
let c_t0 = imag(y) / (2 * pi * 100e6)
let g_t0 = real(y)
echo "c_t0_f = $&c_t0"
echo "g_t0_s = $&g_t0"
alter @iprobe_t0[acmag] = 0

alter @iprobe_t15[acmag] = 1
ac lin 1 100meg 100meg
let y = 1 / v(t15)
let c_t15 = imag(y) / (2 * pi * 100e6)
let g_t15 = real(y)
echo "c_t15_f = $&c_t15"
echo "g_t15_s = $&g_t15"
alter @iprobe_t15[acmag] = 0

alter @iprobe_t16[acmag] = 1
ac lin 1 100meg 100meg
let y = 1 / v(t16)
let c_t16 = imag(y) / (2 * pi * 100e6)
let g_t16 = real(y)
echo "c_t16_f = $&c_t16"
echo "g_t16_s = $&g_t16"
alter @iprobe_t16[acmag] = 0

alter @iprobe_t17[acmag] = 1
ac lin 1 100meg 100meg
let y = 1 / v(t17)
let c_t17 = imag(y) / (2 * pi * 100e6)
let g_t17 = real(y)
echo "c_t17_f = $&c_t17"
echo "g_t17_s = $&g_t17"
alter @iprobe_t17[acmag] = 0

alter @iprobe_t18[acmag] = 1
ac lin 1 100meg 100meg
let y = 1 / v(t18)
let c_t18 = imag(y) / (2 * pi * 100e6)
let g_t18 = real(y)
echo "c_t18_f = $&c_t18"
echo "g_t18_s = $&g_t18"
alter @iprobe_t18[acmag] = 0

alter @iprobe_mid[acmag] = 1
ac lin 1 100meg 100meg
let y = 1 / v(@UNIT_MID@)
let c_mid = imag(y) / (2 * pi * 100e6)
let g_mid = real(y)
echo "c_mid_f = $&c_mid"
echo "g_mid_s = $&g_mid"
alter @iprobe_mid[acmag] = 0

alter @iprobe_outp[acmag] = 1
ac lin 1 100meg 100meg
let y = 1 / v(outp)
let c_outp = imag(y) / (2 * pi * 100e6)
let g_outp = real(y)
echo "c_outp_f = $&c_outp"
echo "g_outp_s = $&g_outp"
alter @iprobe_outp[acmag] = 0

alter @iprobe_outn[acmag] = 1
ac lin 1 100meg 100meg
let y = 1 / v(outn)
let c_outn = imag(y) / (2 * pi * 100e6)
let g_outn = real(y)
echo "c_outn_f = $&c_outn"
echo "g_outn_s = $&g_outn"
alter @iprobe_outn[acmag] = 0

* noise of the differential output over the first Nyquist zone
noise v(outn, outp) vnoise lin 5 1meg 125meg
let total = onoise_total
echo "noise_total_v = $&total"
noise v(check) vnoise lin 2 10meg 11meg
let spot = onoise_total
echo "noise_check_v = $&spot"
quit
.endc
