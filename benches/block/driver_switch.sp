copsteer driver and switch bench
* ------------------------------------------------------------------------------
* driver_switch.sp  unary cell driver, switches and terminations
* ------------------------------------------------------------------------------

* netlists


* ------------------------------------------------------------------------------
* Clock and bias, the corner comes from signoff
* ------------------------------------------------------------------------------

.param period = 4n
.param iunit  = 15.686u
.param vcasc  = 0.76

* ------------------------------------------------------------------------------
* Tail source and cells
* ------------------------------------------------------------------------------

* cascoded source of the given weight, with the finger sizes of copsteer_unit
.subckt tail T VBN VBC VSS weight=16
XMS S   VBN VSS VSS sg13_lv_nmos w={weight*4.8u} l=2u   ng={weight*8}
XMC T   VBC S   VSS sg13_lv_nmos w={weight*8u}   l=0.5u ng={weight*8}
.ends

.subckt cell16 D CLK OUTP OUTN VBN VBC VDDD VSS
XDRV D CLK GP GN VDDD VSS copsteer_driver
XS   T GP GN OUTP OUTN VSS copsteer_switch units=16
XT   T VBN VBC VSS tail weight=16
.ends

.subckt cell8 D CLK OUTP OUTN VBN VBC VDD VSS
XDRV D CLK GP GN VDD VSS copsteer_driver
XS   T GP GN OUTP OUTN VSS copsteer_switch units=8
XT   T VBN VBC VSS tail weight=8
.ends

.subckt cell4 D CLK OUTP OUTN VBN VBC VDD VSS
XDRV D CLK GP GN VDD VSS copsteer_driver
XS   T GP GN OUTP OUTN VSS copsteer_switch units=4
XT   T VBN VBC VSS tail weight=4
.ends

.subckt cell2 D CLK OUTP OUTN VBN VBC VDD VSS
XDRV D CLK GP GN VDD VSS copsteer_driver
XS   T GP GN OUTP OUTN VSS copsteer_switch units=2
XT   T VBN VBC VSS tail weight=2
.ends

.subckt cell1 D CLK OUTP OUTN VBN VBC VDD VSS
XDRV D CLK GP GN VDD VSS copsteer_driver
XS   T GP GN OUTP OUTN VSS copsteer_switch units=1
XT   T VBN VBC VSS tail weight=1
.ends

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDD    VDD   0    {vdd}
VSS    VSS   0    0
VDDOP  VDD   VDDOP 0
VDDON  VDD   VDDON 0
VDRV   VDD   VDDD 0

* reference mirror through the same cascode. VBC is a fixed bench voltage, so
* the cascode of the reference leaves saturation at ff and the tails run high.
* The source runs out of compliance near VDD, so that a Newton step cannot
* throw VBN far from the mirror's operating point.
BIREF  VDD   VBN  i=16*iunit*tanh((v(vdd)-v(vbn))/0.1)
XMRS   RS    VBN  VSS VSS sg13_lv_nmos w=76.8u l=2u   ng=128
XMRC   VBN   VBC  RS  VSS sg13_lv_nmos w=128u  l=0.5u ng=128
VBC    VBC   VSS  {vcasc}


* ------------------------------------------------------------------------------
* Clock and data
* ------------------------------------------------------------------------------
VCLK   CLKSRC 0 PULSE(0 {vdd} 1n 50p 50p {period/2-50p} {period})
RCLK   CLKSRC CKIN 50
XCK1   CKB  CKIN VDD VSS sg13g2_buf_2
XCK2   CLKD CKB  VDD VSS sg13g2_buf_8

* clock route past 19 drivers (about 300 um of Metal3) and the logic's clock input
XCCLK  CLKD VSS cparasitic C=60f

* D changes 0.45 ns after each rising clock edge at the source, as the logic's
* flops would. It toggles in cycles 2 to 7, steps up at cycle 8 and down at 12.
VDSRC  DSRC 0 PWL(0 0
+  9.45n 0      9.50n {vdd}  13.45n {vdd} 13.50n 0      17.45n 0      17.50n {vdd}
+ 21.45n {vdd} 21.50n 0      25.45n 0      25.50n {vdd}  29.45n {vdd} 29.50n 0
+ 33.45n 0     33.50n {vdd}  49.45n {vdd} 49.50n 0)
RD     DSRC DIN 50
XDB    DBUF DIN VDD VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Cells: one switching unary cell, the other 18 parked on OUTN
* ------------------------------------------------------------------------------
XC0    DBUF CLKD OUTP OUTN VBN VBC VDDD VSS cell16
XC1    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC2    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC3    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC4    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC5    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC6    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC7    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC8    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC9    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC10   VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC11   VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC12   VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC13   VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XC14   VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell16
XB3    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell8
XB2    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell4
XB1    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell2
XB0    VSS  CLKD OUTP OUTN VBN VBC VDD  VSS cell1

* ------------------------------------------------------------------------------
* Terminations and loads
* ------------------------------------------------------------------------------
XTERM  OUTP OUTN VDDOP VDDON VSS copsteer_term

* 1 pF loads
XCLP   OUTP VSS cap_cmim w=25.8u l=25.8u
XCLN   OUTN VSS cap_cmim w=25.8u l=25.8u

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(DBUF) v(CLKD) v(CKIN) v(xc0.gp) v(xc0.gn) v(xc0.t) v(outp) v(outn) i(vdrv) i(vddop)
tran 2p 64n 0 20p

* clock edges at the driver pins
meas tran vddv  find v(vdd) at=1n
let half = vddv/2
meas tran tck3  when v(clkd)=$&half fall=4
meas tran tck4  when v(clkd)=$&half fall=5
meas tran tck5  when v(clkd)=$&half fall=6
meas tran tck7  when v(clkd)=$&half fall=8
meas tran tck8  when v(clkd)=$&half fall=9
meas tran tck9  when v(clkd)=$&half fall=10
meas tran tck11 when v(clkd)=$&half fall=12
meas tran tck12 when v(clkd)=$&half fall=13
meas tran tck15 when v(clkd)=$&half fall=16
meas tran tin8  when v(ckin)=$&half fall=9
meas tran tin12 when v(ckin)=$&half fall=13
meas tran tcr8  when v(clkd)=$&half rise=9
meas tran td8   when v(dbuf)=$&half rise=4

* gate levels one cycle and three cycles after a change
let t4  = tck4 - 0.2n
let t5  = tck5 - 0.2n
let tup = tck11 - 0.2n
let tdn = tck15 - 0.2n
meas tran gp_low_1    find v(xc0.gp) at=$&t4
meas tran gn_low_1    find v(xc0.gn) at=$&t5
meas tran gp_high     find v(xc0.gp) at=$&tup
meas tran gn_low      find v(xc0.gn) at=$&tup
meas tran gp_low      find v(xc0.gp) at=$&tdn
meas tran gn_high     find v(xc0.gn) at=$&tdn
meas tran t_steady_up find v(xc0.t)  at=$&tup
meas tran t_steady_dn find v(xc0.t)  at=$&tdn
meas tran outn_low    find v(outn)   at=$&tdn
meas tran off_leak    find i(vddop)  at=$&tdn

* crossing and tail dip at each step
let tw8  = tck8 + 1n
let tw12 = tck12 + 1n
meas tran tx_up    when v(xc0.gp)=v(xc0.gn) from=$&tck8 to=$&tw8
meas tran tx_dn    when v(xc0.gp)=v(xc0.gn) from=$&tck12 to=$&tw12
meas tran vx_up    find v(xc0.gp) at=$&tx_up
meas tran vx_dn    find v(xc0.gp) at=$&tx_dn
meas tran t_min_up min v(xc0.t) from=$&tck8 to=$&tw8
meas tran t_min_dn min v(xc0.t) from=$&tck12 to=$&tw12

* settling of v(OUTN) - v(OUTP) to 0.5 LSB of 15.686 uA in 2 x 25 ohm
let vd   = v(outn) - v(outp)
let band = 0.5*15.686e-6*25*2
meas tran vd_final_up find vd at=$&tup
meas tran vd_final_dn find vd at=$&tdn
let err_up = abs(vd - vd_final_up)
let err_dn = abs(vd - vd_final_dn)
let tend8  = tck8 + 3.9n
let tend12 = tck12 + 3.9n
meas tran ts_up when err_up=$&band cross=last from=$&tck8 to=$&tend8
meas tran ts_dn when err_dn=$&band cross=last from=$&tck12 to=$&tend12

* driver supply, toggling every cycle and clock only
meas tran idrv_toggle avg i(vdrv) from=$&tck3 to=$&tck7
meas tran idrv_clock  avg i(vdrv) from=$&tck9 to=$&tck11

* figures
let t_min_transition = t_min_up
if t_min_dn < t_min_up
  let t_min_transition = t_min_dn
end
let t_min_steady = t_steady_up
if t_steady_dn < t_steady_up
  let t_min_steady = t_steady_dn
end
let delay_up_ns       = (tx_up - tck8)*1e9
let delay_dn_ns       = (tx_dn - tck12)*1e9
* the same edge in the two directions: an unequal crossing is an even-order error
let crossing_skew_ps  = (delay_up_ns - delay_dn_ns)*1e3
let settle_up_ns      = (ts_up - tck8)*1e9
let settle_dn_ns      = (ts_dn - tck12)*1e9
let settle_up_clk_ns  = (ts_up - tin8)*1e9
let settle_dn_clk_ns  = (ts_dn - tin12)*1e9
let clock_stage_ns    = (tck8 - tin8)*1e9
let hold_margin_ns    = (td8 - tcr8)*1e9
let outn_drop         = vddv - outn_low
let off_leak_ua       = off_leak*1e6
let idrv_toggle_ua    = idrv_toggle*1e6
let idrv_clock_ua     = idrv_clock*1e6
let pdrv_toggle_uw    = idrv_toggle*vddv*1e6
echo
echo "gp_high_v           = $&gp_high"
echo "gp_low_v            = $&gp_low"
echo "gp_low_1cycle_v     = $&gp_low_1"
echo "gn_high_v           = $&gn_high"
echo "gn_low_v            = $&gn_low"
echo "gn_low_1cycle_v     = $&gn_low_1"
echo "cross_up_v          = $&vx_up"
echo "cross_dn_v          = $&vx_dn"
echo "t_min_transition_v  = $&t_min_transition"
echo "t_min_steady_v      = $&t_min_steady"
echo "delay_up_ns         = $&delay_up_ns"
echo "delay_dn_ns         = $&delay_dn_ns"
echo "crossing_skew_ps    = $&crossing_skew_ps"
echo "settle_up_ns        = $&settle_up_ns"
echo "settle_dn_ns        = $&settle_dn_ns"
echo "settle_up_clk_in_ns = $&settle_up_clk_ns"
echo "settle_dn_clk_in_ns = $&settle_dn_clk_ns"
echo "clock_stage_ns      = $&clock_stage_ns"
echo "hold_margin_ns      = $&hold_margin_ns"
echo "outn_low_v          = $&outn_low"
echo "outn_drop_v         = $&outn_drop"
echo "off_leak_ua         = $&off_leak_ua"
echo "idrv_toggle_ua      = $&idrv_toggle_ua"
echo "idrv_clock_ua       = $&idrv_clock_ua"
echo "pdrv_toggle_uw      = $&pdrv_toggle_uw"
.endc
.end
