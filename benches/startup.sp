copsteer start-up bench
* ------------------------------------------------------------------------------
* startup.sp  supply ramp at full scale, then RANGE toggled both ways
* ------------------------------------------------------------------------------

.param hi=1
.param tramp=100n
.param tlow=3u
.param thigh=6u

.include spice/copsteer_core.spice

* ------------------------------------------------------------------------------
* Supplies, reference and range
* ------------------------------------------------------------------------------

* All three supplies ramp together from 0. The core starts from the all-zero
* state (uic), as on a real power-up.
vdd   vdd   0 pwl(0 0 {tramp} {vdd})
vddop vddop 0 pwl(0 0 {tramp} {vdd})
vddon vddon 0 pwl(0 0 {tramp} {vdd})
vss   vss   0 0

* reference current, 100 uA with 2 Mohm and 1 pF. It runs out of compliance
* near VDD like the mirror that feeds it, so it also ramps with the supply.
biref vdd  iref i=100u*tanh((v(vdd)-v(iref))/0.1)
rref  iref vss  2meg
cref  iref vss  1p

* RANGE follows the supply in the range of the run, then steps to the
* other range at tlow and back at thigh
brange range_source 0 v=v(vdd)*abs({hi} - u(time - {tlow})*u({thigh} - time))
rrange range_source range 50
crange range        0    0.5p

* clock parked low, so every latch is transparent
vclk clk_source 0 0
rclk clk_source clk 50

* full-scale code: every input follows the supply
bcode code 0 v=v(vdd)
ru0  code u0  50
ru1  code u1  50
ru2  code u2  50
ru3  code u3  50
ru4  code u4  50
ru5  code u5  50
ru6  code u6  50
ru7  code u7  50
ru8  code u8  50
ru9  code u9  50
ru10 code u10 50
ru11 code u11 50
ru12 code u12 50
ru13 code u13 50
ru14 code u14 50
rb0  code b0  50
rb1  code b1  50
rb2  code b2  50
rb3  code b3  50

xdut vdd vddop vddon vss iref range clk
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 outp outn clkd copsteer_core

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Nothing switches but the supply and RANGE, so the step may grow to 5 ns.
* The run lasts 9 us, three windows of 3 us. Sparse 1.3 rather than KLU:
* with KLU, Newton took about 31 iterations a time point in this deck and the
* run about 700 CPU s at typ, against 2.4 and 42 s with Sparse.
.options method=gear reltol=1e-4 sparse

.control
save i(vddop) v(range) v(vdd)
set wr_singlescale
set wr_vecnames
tran 1n 9u 0 5n uic
wrdata startup.dat i(vddop) v(range) v(vdd)
.endc

.end
