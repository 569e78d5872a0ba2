copsteer full-scale bench
* ------------------------------------------------------------------------------
* fullscale.sp  side currents at codes 0 and 255
* ------------------------------------------------------------------------------

.param hi=1

.include spice/copsteer_core.spice

* supplies
vdd   vdd   0 {vdd}
vddop vddop 0 {vdd}
vddon vddon 0 {vdd}
vss   vss   0 0

* ------------------------------------------------------------------------------
* Point order
* ------------------------------------------------------------------------------

* One .dc sweep of vstep. The first point starts cold at 1% of the reference
* current, where gmin stepping finds the operating point more surely than at
* full current, and the ramp restores the current in four steps of a factor
* of 3.16. Point 4 is code 0 at full current. The binary cells then turn on
* one a step and the unary cells after them, so every later point starts
* from the last with one input flipped from rail to rail, and point 23 is
* code 255. A cold start at full current lost the slow corner's 2 mA range
* to gmin and source stepping (doc/notes/static-dc-convergence.rst).
.param ramp=4
vstep step 0 0
.func level(s) {min(pow(10, (s - ramp) / 2), 1)}
.func binary(s, k) {u(s - ramp - k - 0.5)}
.func unary(s, j) {u(s - ramp - 4 - j - 0.5)}

* recorded points: code 0 and code 255, both at full current
brecord record 0 v=u(v(step) - {ramp} + 0.5)*(1 - u(v(step) - {ramp} - 0.5)) + u(v(step) - {ramp} - 18.5)

* reference current, 100 uA with 2 Mohm and 1 pF, ramped at the start of the
* sweep. The source runs out of compliance near VDD like the mirror that
* feeds it, so that a Newton step cannot throw the node towards 200 V.
biref vdd  iref i=level(v(step))*100u*tanh((v(vdd)-v(iref))/0.1)
rref  iref vss  2meg
cref  iref vss  1p

* range pin, clock parked low so every latch is transparent
vrange range_source 0 {hi*vdd}
rrange range_source range 50
vclk   clk_source   0 0
rclk   clk_source   clk 50

* inputs, each through 50 ohm
bu0 u0_source 0 v={vdd}*unary(v(step), 0)
ru0 u0_source u0 50
bu1 u1_source 0 v={vdd}*unary(v(step), 1)
ru1 u1_source u1 50
bu2 u2_source 0 v={vdd}*unary(v(step), 2)
ru2 u2_source u2 50
bu3 u3_source 0 v={vdd}*unary(v(step), 3)
ru3 u3_source u3 50
bu4 u4_source 0 v={vdd}*unary(v(step), 4)
ru4 u4_source u4 50
bu5 u5_source 0 v={vdd}*unary(v(step), 5)
ru5 u5_source u5 50
bu6 u6_source 0 v={vdd}*unary(v(step), 6)
ru6 u6_source u6 50
bu7 u7_source 0 v={vdd}*unary(v(step), 7)
ru7 u7_source u7 50
bu8 u8_source 0 v={vdd}*unary(v(step), 8)
ru8 u8_source u8 50
bu9 u9_source 0 v={vdd}*unary(v(step), 9)
ru9 u9_source u9 50
bu10 u10_source 0 v={vdd}*unary(v(step), 10)
ru10 u10_source u10 50
bu11 u11_source 0 v={vdd}*unary(v(step), 11)
ru11 u11_source u11 50
bu12 u12_source 0 v={vdd}*unary(v(step), 12)
ru12 u12_source u12 50
bu13 u13_source 0 v={vdd}*unary(v(step), 13)
ru13 u13_source u13 50
bu14 u14_source 0 v={vdd}*unary(v(step), 14)
ru14 u14_source u14 50
bb0 b0_source 0 v={vdd}*binary(v(step), 0)
rb0 b0_source b0 50
bb1 b1_source 0 v={vdd}*binary(v(step), 1)
rb1 b1_source b1 50
bb2 b2_source 0 v={vdd}*binary(v(step), 2)
rb2 b2_source b2 50
bb3 b3_source 0 v={vdd}*binary(v(step), 3)
rb3 b3_source b3 50

* the code that the inputs present, from their levels
bcode code 0 v=(1*v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(u0)+16*v(u1)
+ +16*v(u2)+16*v(u3)+16*v(u4)+16*v(u5)+16*v(u6)+16*v(u7)
+ +16*v(u8)+16*v(u9)+16*v(u10)+16*v(u11)+16*v(u12)+16*v(u13)
+ +16*v(u14))/{vdd}

xdut vdd vddop vddon vss iref range clk
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 outp outn clkd copsteer_core

* Sparse 1.3 at the static sweep's itl2 and with no node set, as the static
* sweep. With KLU, itl2 at 2000 and node sets at the typical bias levels, the
* bias's trim amplifier left the cold first point without a solution at slow
* and fast in copies with planted faults, and Newton ground for minutes
* through each failed point (doc/notes/static-dc-convergence.rst).
.options method=gear reltol=1e-5 sparse itl2=100

.control
optran 0 1 1 0 0 0
save i(vddop) i(vddon) v(outp) v(outn) v(record) v(code)
+ v(xdut.xbias.mida) v(xdut.xbias.midt)
save @n.xdut.xarray.xsrc_t0_0.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xsrc_t0_0.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xcas_t0_0.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xcas_t0_0.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xsrc_t7_5.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xsrc_t7_5.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xcas_t7_5.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xcas_t7_5.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xsrc_t14_15.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xsrc_t14_15.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xcas_t14_15.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xcas_t14_15.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xsrc_t15_0.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xsrc_t15_0.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xcas_t15_0.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xcas_t15_0.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xsrc_t16_1.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xsrc_t16_1.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xcas_t16_1.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xcas_t16_1.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xsrc_t17_3.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xsrc_t17_3.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xcas_t17_3.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xcas_t17_3.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xsrc_t18_7.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xsrc_t18_7.nsg13_lv_nmos[vdss]
save @n.xdut.xarray.xcas_t18_7.nsg13_lv_nmos[vds]
save @n.xdut.xarray.xcas_t18_7.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmsrca.nsg13_lv_nmos[vds]
save @n.xdut.xbias.xmsrca.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmcasa.nsg13_lv_nmos[vds]
save @n.xdut.xbias.xmcasa.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmsrcb.nsg13_lv_nmos[vds]
save @n.xdut.xbias.xmsrcb.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmcasb.nsg13_lv_nmos[vds]
save @n.xdut.xbias.xmcasb.nsg13_lv_nmos[vdss]
set wr_singlescale
set wr_vecnames
dc vstep 0 23 1
wrdata fullscale.dat i(vddop) i(vddon) v(outp) v(outn) v(record) v(code)
+ v(xdut.xbias.mida) v(xdut.xbias.midt)

* Margins at code 255, the sweep's last point, from the PSP operating
* point: vdss is the model's drain saturation voltage (Vdsat_dc of PSP 103),
* and the measure takes vds - vdss. Units of every cell size are probed,
* from the extraction. They are copied into a plot of their own, so that the
* table holds the one point.
let last = length(v(code)) - 1
let src_t0_0_vds = @n.xdut.xarray.xsrc_t0_0.nsg13_lv_nmos[vds][last]
let src_t0_0_vdss = @n.xdut.xarray.xsrc_t0_0.nsg13_lv_nmos[vdss][last]
let cas_t0_0_vds = @n.xdut.xarray.xcas_t0_0.nsg13_lv_nmos[vds][last]
let cas_t0_0_vdss = @n.xdut.xarray.xcas_t0_0.nsg13_lv_nmos[vdss][last]
let src_t7_5_vds = @n.xdut.xarray.xsrc_t7_5.nsg13_lv_nmos[vds][last]
let src_t7_5_vdss = @n.xdut.xarray.xsrc_t7_5.nsg13_lv_nmos[vdss][last]
let cas_t7_5_vds = @n.xdut.xarray.xcas_t7_5.nsg13_lv_nmos[vds][last]
let cas_t7_5_vdss = @n.xdut.xarray.xcas_t7_5.nsg13_lv_nmos[vdss][last]
let src_t14_15_vds = @n.xdut.xarray.xsrc_t14_15.nsg13_lv_nmos[vds][last]
let src_t14_15_vdss = @n.xdut.xarray.xsrc_t14_15.nsg13_lv_nmos[vdss][last]
let cas_t14_15_vds = @n.xdut.xarray.xcas_t14_15.nsg13_lv_nmos[vds][last]
let cas_t14_15_vdss = @n.xdut.xarray.xcas_t14_15.nsg13_lv_nmos[vdss][last]
let src_t15_0_vds = @n.xdut.xarray.xsrc_t15_0.nsg13_lv_nmos[vds][last]
let src_t15_0_vdss = @n.xdut.xarray.xsrc_t15_0.nsg13_lv_nmos[vdss][last]
let cas_t15_0_vds = @n.xdut.xarray.xcas_t15_0.nsg13_lv_nmos[vds][last]
let cas_t15_0_vdss = @n.xdut.xarray.xcas_t15_0.nsg13_lv_nmos[vdss][last]
let src_t16_1_vds = @n.xdut.xarray.xsrc_t16_1.nsg13_lv_nmos[vds][last]
let src_t16_1_vdss = @n.xdut.xarray.xsrc_t16_1.nsg13_lv_nmos[vdss][last]
let cas_t16_1_vds = @n.xdut.xarray.xcas_t16_1.nsg13_lv_nmos[vds][last]
let cas_t16_1_vdss = @n.xdut.xarray.xcas_t16_1.nsg13_lv_nmos[vdss][last]
let src_t17_3_vds = @n.xdut.xarray.xsrc_t17_3.nsg13_lv_nmos[vds][last]
let src_t17_3_vdss = @n.xdut.xarray.xsrc_t17_3.nsg13_lv_nmos[vdss][last]
let cas_t17_3_vds = @n.xdut.xarray.xcas_t17_3.nsg13_lv_nmos[vds][last]
let cas_t17_3_vdss = @n.xdut.xarray.xcas_t17_3.nsg13_lv_nmos[vdss][last]
let src_t18_7_vds = @n.xdut.xarray.xsrc_t18_7.nsg13_lv_nmos[vds][last]
let src_t18_7_vdss = @n.xdut.xarray.xsrc_t18_7.nsg13_lv_nmos[vdss][last]
let cas_t18_7_vds = @n.xdut.xarray.xcas_t18_7.nsg13_lv_nmos[vds][last]
let cas_t18_7_vdss = @n.xdut.xarray.xcas_t18_7.nsg13_lv_nmos[vdss][last]
let ref_src_a_vds = @n.xdut.xbias.xmsrca.nsg13_lv_nmos[vds][last]
let ref_src_a_vdss = @n.xdut.xbias.xmsrca.nsg13_lv_nmos[vdss][last]
let ref_cas_a_vds = @n.xdut.xbias.xmcasa.nsg13_lv_nmos[vds][last]
let ref_cas_a_vdss = @n.xdut.xbias.xmcasa.nsg13_lv_nmos[vdss][last]
let ref_src_b_vds = @n.xdut.xbias.xmsrcb.nsg13_lv_nmos[vds][last]
let ref_src_b_vdss = @n.xdut.xbias.xmsrcb.nsg13_lv_nmos[vdss][last]
let ref_cas_b_vds = @n.xdut.xbias.xmcasb.nsg13_lv_nmos[vds][last]
let ref_cas_b_vdss = @n.xdut.xbias.xmcasb.nsg13_lv_nmos[vdss][last]
setplot new
let code = 255
let src_t0_0_vds = dc1.src_t0_0_vds
let src_t0_0_vdss = dc1.src_t0_0_vdss
let cas_t0_0_vds = dc1.cas_t0_0_vds
let cas_t0_0_vdss = dc1.cas_t0_0_vdss
let src_t7_5_vds = dc1.src_t7_5_vds
let src_t7_5_vdss = dc1.src_t7_5_vdss
let cas_t7_5_vds = dc1.cas_t7_5_vds
let cas_t7_5_vdss = dc1.cas_t7_5_vdss
let src_t14_15_vds = dc1.src_t14_15_vds
let src_t14_15_vdss = dc1.src_t14_15_vdss
let cas_t14_15_vds = dc1.cas_t14_15_vds
let cas_t14_15_vdss = dc1.cas_t14_15_vdss
let src_t15_0_vds = dc1.src_t15_0_vds
let src_t15_0_vdss = dc1.src_t15_0_vdss
let cas_t15_0_vds = dc1.cas_t15_0_vds
let cas_t15_0_vdss = dc1.cas_t15_0_vdss
let src_t16_1_vds = dc1.src_t16_1_vds
let src_t16_1_vdss = dc1.src_t16_1_vdss
let cas_t16_1_vds = dc1.cas_t16_1_vds
let cas_t16_1_vdss = dc1.cas_t16_1_vdss
let src_t17_3_vds = dc1.src_t17_3_vds
let src_t17_3_vdss = dc1.src_t17_3_vdss
let cas_t17_3_vds = dc1.cas_t17_3_vds
let cas_t17_3_vdss = dc1.cas_t17_3_vdss
let src_t18_7_vds = dc1.src_t18_7_vds
let src_t18_7_vdss = dc1.src_t18_7_vdss
let cas_t18_7_vds = dc1.cas_t18_7_vds
let cas_t18_7_vdss = dc1.cas_t18_7_vdss
let ref_src_a_vds = dc1.ref_src_a_vds
let ref_src_a_vdss = dc1.ref_src_a_vdss
let ref_cas_a_vds = dc1.ref_cas_a_vds
let ref_cas_a_vdss = dc1.ref_cas_a_vdss
let ref_src_b_vds = dc1.ref_src_b_vds
let ref_src_b_vdss = dc1.ref_src_b_vdss
let ref_cas_b_vds = dc1.ref_cas_b_vds
let ref_cas_b_vdss = dc1.ref_cas_b_vdss
wrdata fullscale_op.dat code src_t0_0_vds src_t0_0_vdss cas_t0_0_vds cas_t0_0_vdss src_t7_5_vds src_t7_5_vdss cas_t7_5_vds cas_t7_5_vdss src_t14_15_vds src_t14_15_vdss cas_t14_15_vds cas_t14_15_vdss src_t15_0_vds src_t15_0_vdss cas_t15_0_vds cas_t15_0_vdss src_t16_1_vds src_t16_1_vdss cas_t16_1_vds cas_t16_1_vdss src_t17_3_vds src_t17_3_vdss cas_t17_3_vds cas_t17_3_vdss src_t18_7_vds src_t18_7_vdss cas_t18_7_vds cas_t18_7_vdss ref_src_a_vds ref_src_a_vdss ref_cas_a_vds ref_cas_a_vdss ref_src_b_vds ref_src_b_vdss ref_cas_b_vds ref_cas_b_vdss
.endc

.end
