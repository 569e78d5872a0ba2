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

* reference current, 100 uA with 2 Mohm and 1 pF. The source runs out of
* compliance near VDD like the mirror that feeds it, so that a Newton step
* cannot throw the node towards 200 V.
biref vdd  iref i=100u*tanh((v(vdd)-v(iref))/0.1)
rref  iref vss  2meg
cref  iref vss  1p

* range pin, clock parked low so every latch is transparent
vrange range_source 0 {hi*vdd}
rrange range_source range 50
vclk   clk_source   0 0
rclk   clk_source   clk 50

* code as a swept voltage, decoded to thermometer and binary inputs
vcode code 0 0
bu0 u0_source 0 v={vdd}*u(v(code)-15.5)
ru0 u0_source u0 50
bu1 u1_source 0 v={vdd}*u(v(code)-31.5)
ru1 u1_source u1 50
bu2 u2_source 0 v={vdd}*u(v(code)-47.5)
ru2 u2_source u2 50
bu3 u3_source 0 v={vdd}*u(v(code)-63.5)
ru3 u3_source u3 50
bu4 u4_source 0 v={vdd}*u(v(code)-79.5)
ru4 u4_source u4 50
bu5 u5_source 0 v={vdd}*u(v(code)-95.5)
ru5 u5_source u5 50
bu6 u6_source 0 v={vdd}*u(v(code)-111.5)
ru6 u6_source u6 50
bu7 u7_source 0 v={vdd}*u(v(code)-127.5)
ru7 u7_source u7 50
bu8 u8_source 0 v={vdd}*u(v(code)-143.5)
ru8 u8_source u8 50
bu9 u9_source 0 v={vdd}*u(v(code)-159.5)
ru9 u9_source u9 50
bu10 u10_source 0 v={vdd}*u(v(code)-175.5)
ru10 u10_source u10 50
bu11 u11_source 0 v={vdd}*u(v(code)-191.5)
ru11 u11_source u11 50
bu12 u12_source 0 v={vdd}*u(v(code)-207.5)
ru12 u12_source u12 50
bu13 u13_source 0 v={vdd}*u(v(code)-223.5)
ru13 u13_source u13 50
bu14 u14_source 0 v={vdd}*u(v(code)-239.5)
ru14 u14_source u14 50
bb0 b0_source 0 v={vdd}*(floor((v(code)+0.25)/1)-2*floor((v(code)+0.25)/2))
rb0 b0_source b0 50
bb1 b1_source 0 v={vdd}*(floor((v(code)+0.25)/2)-2*floor((v(code)+0.25)/4))
rb1 b1_source b1 50
bb2 b2_source 0 v={vdd}*(floor((v(code)+0.25)/4)-2*floor((v(code)+0.25)/8))
rb2 b2_source b2 50
bb3 b3_source 0 v={vdd}*(floor((v(code)+0.25)/8)-2*floor((v(code)+0.25)/16))
rb3 b3_source b3 50

xdut vdd vddop vddon vss iref range clk
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 outp outn clkd copsteer_core

* KLU, because Sparse 1.3 orders the bias lines badly and spends most of
* the run factoring
.options method=gear reltol=1e-5 klu

* The wide-swing bias has a second, slower path through the amplifier, so
* the operating point starts from the typical bias levels. Without them the
* fast corner's gmin and source stepping fail on the drivers' latches.
.nodeset v(xdut.vbn)=0.4 v(xdut.vbc)=0.7 v(iref)=0.7
.nodeset v(xdut.xbias.mida)=0.3 v(xdut.xbias.midt)=0.3

.control
save i(vddop) i(vddon) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
dc vcode 0 255 255
wrdata fullscale.dat i(vddop) i(vddon) v(outp) v(outn)

* Margins at full scale, from the PSP operating point: vdss is the model's
* drain saturation voltage (Vdsat_dc of PSP 103), and the measure takes
* vds - vdss. Units of every cell size are probed, from the extraction.
alter vcode dc=255
op
let src_t0_0_vds = @n.xdut.xarray.xsrc_t0_0.nsg13_lv_nmos[vds]
let src_t0_0_vdss = @n.xdut.xarray.xsrc_t0_0.nsg13_lv_nmos[vdss]
let cas_t0_0_vds = @n.xdut.xarray.xcas_t0_0.nsg13_lv_nmos[vds]
let cas_t0_0_vdss = @n.xdut.xarray.xcas_t0_0.nsg13_lv_nmos[vdss]
let src_t7_5_vds = @n.xdut.xarray.xsrc_t7_5.nsg13_lv_nmos[vds]
let src_t7_5_vdss = @n.xdut.xarray.xsrc_t7_5.nsg13_lv_nmos[vdss]
let cas_t7_5_vds = @n.xdut.xarray.xcas_t7_5.nsg13_lv_nmos[vds]
let cas_t7_5_vdss = @n.xdut.xarray.xcas_t7_5.nsg13_lv_nmos[vdss]
let src_t14_15_vds = @n.xdut.xarray.xsrc_t14_15.nsg13_lv_nmos[vds]
let src_t14_15_vdss = @n.xdut.xarray.xsrc_t14_15.nsg13_lv_nmos[vdss]
let cas_t14_15_vds = @n.xdut.xarray.xcas_t14_15.nsg13_lv_nmos[vds]
let cas_t14_15_vdss = @n.xdut.xarray.xcas_t14_15.nsg13_lv_nmos[vdss]
let src_t15_0_vds = @n.xdut.xarray.xsrc_t15_0.nsg13_lv_nmos[vds]
let src_t15_0_vdss = @n.xdut.xarray.xsrc_t15_0.nsg13_lv_nmos[vdss]
let cas_t15_0_vds = @n.xdut.xarray.xcas_t15_0.nsg13_lv_nmos[vds]
let cas_t15_0_vdss = @n.xdut.xarray.xcas_t15_0.nsg13_lv_nmos[vdss]
let src_t16_1_vds = @n.xdut.xarray.xsrc_t16_1.nsg13_lv_nmos[vds]
let src_t16_1_vdss = @n.xdut.xarray.xsrc_t16_1.nsg13_lv_nmos[vdss]
let cas_t16_1_vds = @n.xdut.xarray.xcas_t16_1.nsg13_lv_nmos[vds]
let cas_t16_1_vdss = @n.xdut.xarray.xcas_t16_1.nsg13_lv_nmos[vdss]
let src_t17_3_vds = @n.xdut.xarray.xsrc_t17_3.nsg13_lv_nmos[vds]
let src_t17_3_vdss = @n.xdut.xarray.xsrc_t17_3.nsg13_lv_nmos[vdss]
let cas_t17_3_vds = @n.xdut.xarray.xcas_t17_3.nsg13_lv_nmos[vds]
let cas_t17_3_vdss = @n.xdut.xarray.xcas_t17_3.nsg13_lv_nmos[vdss]
let src_t18_7_vds = @n.xdut.xarray.xsrc_t18_7.nsg13_lv_nmos[vds]
let src_t18_7_vdss = @n.xdut.xarray.xsrc_t18_7.nsg13_lv_nmos[vdss]
let cas_t18_7_vds = @n.xdut.xarray.xcas_t18_7.nsg13_lv_nmos[vds]
let cas_t18_7_vdss = @n.xdut.xarray.xcas_t18_7.nsg13_lv_nmos[vdss]
let ref_src_a_vds = @n.xdut.xbias.xmsrca.nsg13_lv_nmos[vds]
let ref_src_a_vdss = @n.xdut.xbias.xmsrca.nsg13_lv_nmos[vdss]
let ref_cas_a_vds = @n.xdut.xbias.xmcasa.nsg13_lv_nmos[vds]
let ref_cas_a_vdss = @n.xdut.xbias.xmcasa.nsg13_lv_nmos[vdss]
let ref_src_b_vds = @n.xdut.xbias.xmsrcb.nsg13_lv_nmos[vds]
let ref_src_b_vdss = @n.xdut.xbias.xmsrcb.nsg13_lv_nmos[vdss]
let ref_cas_b_vds = @n.xdut.xbias.xmcasb.nsg13_lv_nmos[vds]
let ref_cas_b_vdss = @n.xdut.xbias.xmcasb.nsg13_lv_nmos[vdss]
wrdata fullscale_op.dat src_t0_0_vds src_t0_0_vdss cas_t0_0_vds cas_t0_0_vdss
+ src_t7_5_vds src_t7_5_vdss cas_t7_5_vds cas_t7_5_vdss src_t14_15_vds
+ src_t14_15_vdss cas_t14_15_vds cas_t14_15_vdss src_t15_0_vds src_t15_0_vdss
+ cas_t15_0_vds cas_t15_0_vdss src_t16_1_vds src_t16_1_vdss cas_t16_1_vds
+ cas_t16_1_vdss src_t17_3_vds src_t17_3_vdss cas_t17_3_vds cas_t17_3_vdss
+ src_t18_7_vds src_t18_7_vdss cas_t18_7_vds cas_t18_7_vdss ref_src_a_vds
+ ref_src_a_vdss ref_cas_a_vds ref_cas_a_vdss ref_src_b_vds ref_src_b_vdss
+ ref_cas_b_vds ref_cas_b_vdss
.endc

.end
