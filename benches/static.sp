copsteer static bench
* ------------------------------------------------------------------------------
* static.sp  DC transfer over 256 codes
* ------------------------------------------------------------------------------

.param hi=0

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

* code as a swept voltage, decoded to thermometer and binary inputs. Each
* input ramps between one code and the next, and the sweep stops halfway,
* so Newton never has to flip eight stages of logic in one step.
vcode code 0 0
.func ramp(x) {min(max((x - 0.2) / 0.6, 0), 1)}
.func lower(x) {floor(x + 1e-6)}
.func bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
.func binary(x, k) {bit(lower(x), k) + (bit(lower(x) + 1, k) - bit(lower(x), k)) * ramp(x - lower(x))}
.func thermometer(x, j) {ramp(x - 16 * (j + 1) + 1)}

bu0  u0_source 0 v={vdd}*thermometer(v(code), 0)
bu1  u1_source 0 v={vdd}*thermometer(v(code), 1)
bu2  u2_source 0 v={vdd}*thermometer(v(code), 2)
bu3  u3_source 0 v={vdd}*thermometer(v(code), 3)
bu4  u4_source 0 v={vdd}*thermometer(v(code), 4)
bu5  u5_source 0 v={vdd}*thermometer(v(code), 5)
bu6  u6_source 0 v={vdd}*thermometer(v(code), 6)
bu7  u7_source 0 v={vdd}*thermometer(v(code), 7)
bu8  u8_source 0 v={vdd}*thermometer(v(code), 8)
bu9  u9_source 0 v={vdd}*thermometer(v(code), 9)
bu10 u10_source 0 v={vdd}*thermometer(v(code), 10)
bu11 u11_source 0 v={vdd}*thermometer(v(code), 11)
bu12 u12_source 0 v={vdd}*thermometer(v(code), 12)
bu13 u13_source 0 v={vdd}*thermometer(v(code), 13)
bu14 u14_source 0 v={vdd}*thermometer(v(code), 14)
ru0  u0_source u0 50
ru1  u1_source u1 50
ru2  u2_source u2 50
ru3  u3_source u3 50
ru4  u4_source u4 50
ru5  u5_source u5 50
ru6  u6_source u6 50
ru7  u7_source u7 50
ru8  u8_source u8 50
ru9  u9_source u9 50
ru10 u10_source u10 50
ru11 u11_source u11 50
ru12 u12_source u12 50
ru13 u13_source u13 50
ru14 u14_source u14 50
bb0 b0_source 0 v={vdd}*binary(v(code), 0)
bb1 b1_source 0 v={vdd}*binary(v(code), 1)
bb2 b2_source 0 v={vdd}*binary(v(code), 2)
bb3 b3_source 0 v={vdd}*binary(v(code), 3)
rb0 b0_source b0 50
rb1 b1_source b1 50
rb2 b2_source b2 50
rb3 b3_source b3 50

xdut vdd vddop vddon vss iref range clk
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 outp outn clkd copsteer_core

* KLU, because Sparse 1.3 orders the bias lines badly and spends most of
* the run factoring
* A thermometer step can take up to 100 Newton iterations; at the default
* limit of 50 such a point falls back to gmin stepping
.options method=gear reltol=1e-5 klu itl2=100

.control
save i(vddop) i(vddon)
set wr_singlescale
set wr_vecnames
dc vcode 0 255 0.5
wrdata static.dat i(vddop) i(vddon)
.endc

.end
