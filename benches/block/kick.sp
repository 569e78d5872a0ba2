copsteer bias kick block bench
* ------------------------------------------------------------------------------
* kick.sp  bias-line kick of the core after full-scale steps
* ------------------------------------------------------------------------------

* Run with signoff sim benches/crossings.toml kick. The settle bench judges
* the kick. This deck drives the core's latch inputs
* directly, with no logic, and runs 30 ns instead of 90 ns.

.include spice/copsteer_core.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* supplies
vdd   vdd   0 {vdd}
vddop vddop 0 {vdd}
vddon vddon 0 {vdd}
vss   vss   0 0

* reference current as on the settle bench
biref vdd  iref i=100u*tanh((v(vdd)-v(iref))/0.1)
rref  iref vss  2meg
cref  iref vss  1p

* high range
vrange range_source 0 {vdd}
rrange range_source range 50

* clock, 50 ohm, 50 ps edges. The latches pass their inputs while CLK is low,
* so the cells switch on the falling edges at 10 ns and 22 ns.
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
rclk clk_source clk 50

* Every latch input steps 0.3 ns after a rising edge, where the logic's
* outputs would move: code 0, 255 from 8.3 ns, 0 again from 20.3 ns.
vcode code_source 0 pwl(0 0 8.3n 0 8.35n {vdd} 20.3n {vdd} 20.35n 0)
ru0  code_source u0  50
ru1  code_source u1  50
ru2  code_source u2  50
ru3  code_source u3  50
ru4  code_source u4  50
ru5  code_source u5  50
ru6  code_source u6  50
ru7  code_source u7  50
ru8  code_source u8  50
ru9  code_source u9  50
ru10 code_source u10 50
ru11 code_source u11 50
ru12 code_source u12 50
ru13 code_source u13 50
ru14 code_source u14 50
rb0  code_source b0  50
rb1  code_source b1  50
rb2  code_source b2  50
rb3  code_source b3  50

xdut vdd vddop vddon vss iref range clk
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 outp outn clkd copsteer_core

* 1 pF MIM load on each output
xloadp outp vss cap_cmim w=25.82u l=25.82u
xloadn outn vss cap_cmim w=25.82u l=25.82u

* KLU, because Sparse 1.3 spends most of the run factoring (46 s against 164 s
* at slow, with the same figures)
.options method=gear reltol=1e-4 klu

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(xdut.vbn) v(xdut.vbc) v(xdut.t0)
tran 2p 30n 0 20p

* levels over the period before each step
meas tran vbn_rise_level avg v(xdut.vbn) from=6.025n to=10.025n
meas tran vbc_rise_level avg v(xdut.vbc) from=6.025n to=10.025n
meas tran t_rise_level   avg v(xdut.t0)  from=6.025n to=10.025n
meas tran vbn_fall_level avg v(xdut.vbn) from=18.025n to=22.025n
meas tran vbc_fall_level avg v(xdut.vbc) from=18.025n to=22.025n

* extremes over the 8 ns after each step
meas tran vbn_rise_min min v(xdut.vbn) from=10.025n to=18.025n
meas tran vbn_rise_max max v(xdut.vbn) from=10.025n to=18.025n
meas tran vbc_rise_min min v(xdut.vbc) from=10.025n to=18.025n
meas tran vbc_rise_max max v(xdut.vbc) from=10.025n to=18.025n
meas tran t_rise_min   min v(xdut.t0)  from=10.025n to=18.025n
meas tran t_rise_max   max v(xdut.t0)  from=10.025n to=18.025n
meas tran vbn_fall_min min v(xdut.vbn) from=22.025n to=30n
meas tran vbn_fall_max max v(xdut.vbn) from=22.025n to=30n
meas tran vbc_fall_min min v(xdut.vbc) from=22.025n to=30n
meas tran vbc_fall_max max v(xdut.vbc) from=22.025n to=30n

* signed largest excursion. The control language reads > as a redirection,
* so the comparison is written gt.
let low  = vbn_rise_min - vbn_rise_level
let high = vbn_rise_max - vbn_rise_level
let kick_vbn_rise_uv = 1e6 * ((abs(low) gt abs(high)) * low + (abs(low) le abs(high)) * high)
let low  = vbn_fall_min - vbn_fall_level
let high = vbn_fall_max - vbn_fall_level
let kick_vbn_fall_uv = 1e6 * ((abs(low) gt abs(high)) * low + (abs(low) le abs(high)) * high)
let low  = vbc_rise_min - vbc_rise_level
let high = vbc_rise_max - vbc_rise_level
let kick_vbc_rise_mv = 1e3 * ((abs(low) gt abs(high)) * low + (abs(low) le abs(high)) * high)
let low  = vbc_fall_min - vbc_fall_level
let high = vbc_fall_max - vbc_fall_level
let kick_vbc_fall_mv = 1e3 * ((abs(low) gt abs(high)) * low + (abs(low) le abs(high)) * high)

* tail of one unary cell, both ways, rising step
let tail_low_mv  = 1e3 * (t_rise_min - t_rise_level)
let tail_high_mv = 1e3 * (t_rise_max - t_rise_level)

print kick_vbn_rise_uv kick_vbn_fall_uv kick_vbc_rise_mv kick_vbc_fall_mv
print tail_low_mv tail_high_mv
print vbn_rise_level vbc_rise_level t_rise_level
.endc

.end
