copsteer static bench
* ------------------------------------------------------------------------------
* static.sp  DC transfer over 256 codes
* ------------------------------------------------------------------------------

.param hi=0

.include spice/copsteer_core.spice

* ------------------------------------------------------------------------------
* Code order
* ------------------------------------------------------------------------------

* One .dc sweep for each binary nibble, set by vnibble. A sweep starts cold
* at 1% of the reference current, where gmin stepping finds the operating
* point in fewer steps and more surely than at full current, and restores
* the current in four steps of a factor of 3.16. It then turns the unary
* cells on one a step, so every recorded point starts from the last one with
* exactly one input flipped from rail to rail, and no input ever rests
* between its rails. No cell is turned off from one point to the next,
* because Newton's method does not reach a cell turned off from its
* neighbouring point (see doc/notes/static-dc-convergence.rst).
.param ramp=4
vstep    step    0 0
vnibble  nibble  0 0
.func bit(c, k) {floor(c / pow(2, k) + 1e-6) - 2 * floor(c / pow(2, k + 1) + 1e-6)}
.func level(s) {min(pow(10, (s - ramp) / 2), 1)}
.func unary(s, j) {u(s - ramp - j - 0.5)}

* recorded points, at full current
brecord record 0 v=u(v(step) - {ramp} + 0.5)

* A bistable node that the ramp points of a sweep set to 1 and that only a
* restart of Newton's method from zero can return to 0. It marks every
* recorded point that ngspice reached by a fallback from cold instead of from
* its neighbour. The ramp points set it, because a ramp point is only a way
* to the first recorded point, and a cold start there is as good as the
* sweep's own cold start at 1 %. With the bias's trim amplifier the step from
* 10 % to 31.6 % of the reference current restarts in most slow samples.
bwitness witness 0 i=1m*v(witness)*(v(witness)-0.5)*(v(witness)-1)+u({ramp}-0.5-v(step))*(v(witness)-1)

* ------------------------------------------------------------------------------
* Supplies, reference, range and clock
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vddop vddop 0 {vdd}
vddon vddon 0 {vdd}
vss   vss   0 0

* reference current, 100 uA with 2 Mohm and 1 pF, ramped at the start of a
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

* ------------------------------------------------------------------------------
* Inputs, each through 50 ohm
* ------------------------------------------------------------------------------

bu0  u0_source  0 v={vdd}*unary(v(step), 0)
bu1  u1_source  0 v={vdd}*unary(v(step), 1)
bu2  u2_source  0 v={vdd}*unary(v(step), 2)
bu3  u3_source  0 v={vdd}*unary(v(step), 3)
bu4  u4_source  0 v={vdd}*unary(v(step), 4)
bu5  u5_source  0 v={vdd}*unary(v(step), 5)
bu6  u6_source  0 v={vdd}*unary(v(step), 6)
bu7  u7_source  0 v={vdd}*unary(v(step), 7)
bu8  u8_source  0 v={vdd}*unary(v(step), 8)
bu9  u9_source  0 v={vdd}*unary(v(step), 9)
bu10 u10_source 0 v={vdd}*unary(v(step), 10)
bu11 u11_source 0 v={vdd}*unary(v(step), 11)
bu12 u12_source 0 v={vdd}*unary(v(step), 12)
bu13 u13_source 0 v={vdd}*unary(v(step), 13)
bu14 u14_source 0 v={vdd}*unary(v(step), 14)
bb0  b0_source  0 v={vdd}*bit(v(nibble), 0)
bb1  b1_source  0 v={vdd}*bit(v(nibble), 1)
bb2  b2_source  0 v={vdd}*bit(v(nibble), 2)
bb3  b3_source  0 v={vdd}*bit(v(nibble), 3)

ru0  u0_source  u0  50
ru1  u1_source  u1  50
ru2  u2_source  u2  50
ru3  u3_source  u3  50
ru4  u4_source  u4  50
ru5  u5_source  u5  50
ru6  u6_source  u6  50
ru7  u7_source  u7  50
ru8  u8_source  u8  50
ru9  u9_source  u9  50
ru10 u10_source u10 50
ru11 u11_source u11 50
ru12 u12_source u12 50
ru13 u13_source u13 50
ru14 u14_source u14 50
rb0  b0_source  b0  50
rb1  b1_source  b1  50
rb2  b2_source  b2  50
rb3  b3_source  b3  50

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

xdut vdd vddop vddon vss iref range clk
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ b0 b1 b2 b3 outp outn clkd copsteer_core

* ------------------------------------------------------------------------------
* Newton guards
* ------------------------------------------------------------------------------

* With strong driver bleeds, Newton's iterates at a turning cell take its tail
* 0.2 to 0.4 V beyond a rail, and the sweep falls back to a cold restart
* through the bias loop. Each tail therefore has a clamp that conducts only
* more than 0.3 V outside the rails, so it carries no current at any
* solution. Its current is sensed by a 0 V source, and the measurement fails
* a sweep where any clamp carries more than 1 pA at a recorded point.
.param clamp_margin=0.3
.param clamp_gain=0.1
.func clamp(x) {clamp_gain*(max(x - vdd - clamp_margin, 0) + min(x + clamp_margin, 0))}

vguard0  xdut.t0  guard0  0
vguard1  xdut.t1  guard1  0
vguard2  xdut.t2  guard2  0
vguard3  xdut.t3  guard3  0
vguard4  xdut.t4  guard4  0
vguard5  xdut.t5  guard5  0
vguard6  xdut.t6  guard6  0
vguard7  xdut.t7  guard7  0
vguard8  xdut.t8  guard8  0
vguard9  xdut.t9  guard9  0
vguard10 xdut.t10 guard10 0
vguard11 xdut.t11 guard11 0
vguard12 xdut.t12 guard12 0
vguard13 xdut.t13 guard13 0
vguard14 xdut.t14 guard14 0
vguard15 xdut.t15 guard15 0
vguard16 xdut.t16 guard16 0
vguard17 xdut.t17 guard17 0
vguard18 xdut.t18 guard18 0
bguard0  guard0  0 i=clamp(v(guard0))
bguard1  guard1  0 i=clamp(v(guard1))
bguard2  guard2  0 i=clamp(v(guard2))
bguard3  guard3  0 i=clamp(v(guard3))
bguard4  guard4  0 i=clamp(v(guard4))
bguard5  guard5  0 i=clamp(v(guard5))
bguard6  guard6  0 i=clamp(v(guard6))
bguard7  guard7  0 i=clamp(v(guard7))
bguard8  guard8  0 i=clamp(v(guard8))
bguard9  guard9  0 i=clamp(v(guard9))
bguard10 guard10 0 i=clamp(v(guard10))
bguard11 guard11 0 i=clamp(v(guard11))
bguard12 guard12 0 i=clamp(v(guard12))
bguard13 guard13 0 i=clamp(v(guard13))
bguard14 guard14 0 i=clamp(v(guard14))
bguard15 guard15 0 i=clamp(v(guard15))
bguard16 guard16 0 i=clamp(v(guard16))
bguard17 guard17 0 i=clamp(v(guard17))
bguard18 guard18 0 i=clamp(v(guard18))

* In the 2 mA range the sweep also restarted through VBN. A 1 mS hold pulls
* VBN to its own value at the last ramp point, which one short first pass at
* nibble 0 reads for all 16 sweeps, and acts on recorded points alone so that
* the ramp is left free. VBN at that point read the same to 1 nV in every
* nibble, because the binary cells draw no DC current from it. The
* measurement fails a sweep whose hold carries more than 1 nA. In the 4 mA
* range holdon stays at 0.
.csparam hi={hi}
.csparam ramp={ramp}
vholdsense xdut.vbn vbn_hold 0
bhold      vbn_hold 0 i=1m*v(holdon)*v(record)*(v(vbn_hold)-v(holdref))
vholdref   holdref  0 0
vholdon    holdon   0 0

* Sparse 1.3 rather than KLU. With KLU's default pivoting a 16-unit cell
* turning on failed Newton at the fast corner of the extracted array, where
* the Jacobian of a switching tail is nearly singular, and a stricter KLU
* pivot threshold broke the current ramp at the slow corner instead. reltol
* 1e-4 saves a tenth of the run and leaves the nominal INL at 1e-5 LSB.
.options method=gear reltol=1e-4 sparse itl2=100

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

* The first point of each sweep starts cold and may need gmin or source
* stepping. After it, a point that Newton's method cannot reach from its
* neighbour within itl2 iterations either aborts the sweep, which leaves a
* short table, or restarts from zero, which the witness records. noopiter
* keeps ngspice from retrying a failed point from the failed iterate, and
* the transient operating point, which can leave a latch undecided, is off.
* Each sweep has the 4 ramp points and 16 codes, points 0 to 19.
.control
optran 0 1 1 0 0 0
save i(vddop) i(vddon) v(record) v(witness) v(xdut.vbn)
+ v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9)
+ v(u10) v(u11) v(u12) v(u13) v(u14) v(b0) v(b1) v(b2) v(b3)
+ v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4) v(xdut.gp5)
+ v(xdut.gp6) v(xdut.gp7) v(xdut.gp8) v(xdut.gp9) v(xdut.gp10) v(xdut.gp11)
+ v(xdut.gp12) v(xdut.gp13) v(xdut.gp14) v(xdut.gp15) v(xdut.gp16)
+ v(xdut.gp17) v(xdut.gp18)
+ v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gn4) v(xdut.gn5)
+ v(xdut.gn6) v(xdut.gn7) v(xdut.gn8) v(xdut.gn9) v(xdut.gn10) v(xdut.gn11)
+ v(xdut.gn12) v(xdut.gn13) v(xdut.gn14) v(xdut.gn15) v(xdut.gn16)
+ v(xdut.gn17) v(xdut.gn18)
+ i(vguard0) i(vguard1) i(vguard2) i(vguard3) i(vguard4) i(vguard5)
+ i(vguard6) i(vguard7) i(vguard8) i(vguard9) i(vguard10) i(vguard11)
+ i(vguard12) i(vguard13) i(vguard14) i(vguard15) i(vguard16)
+ i(vguard17) i(vguard18) i(vholdsense)
set wr_singlescale
set wr_vecnames

* hold reference from the ramp alone, 2 mA range
if hi = 0
  alter vnibble dc = 0
  alter vholdon dc = 0
  dc vstep 0 $&ramp 1
  let held = v(xdut.vbn)[ramp]
  alter vholdref dc = $&held
  alter vholdon dc = 1
  destroy
end

let nibble = 0
while nibble < 16
  alter vnibble dc = $&nibble
  dc vstep 0 19 1
  wrdata static_$&nibble i(vddop) i(vddon) v(record) v(witness)
+ v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9)
+ v(u10) v(u11) v(u12) v(u13) v(u14) v(b0) v(b1) v(b2) v(b3)
+ v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4) v(xdut.gp5)
+ v(xdut.gp6) v(xdut.gp7) v(xdut.gp8) v(xdut.gp9) v(xdut.gp10) v(xdut.gp11)
+ v(xdut.gp12) v(xdut.gp13) v(xdut.gp14) v(xdut.gp15) v(xdut.gp16)
+ v(xdut.gp17) v(xdut.gp18)
+ v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gn4) v(xdut.gn5)
+ v(xdut.gn6) v(xdut.gn7) v(xdut.gn8) v(xdut.gn9) v(xdut.gn10) v(xdut.gn11)
+ v(xdut.gn12) v(xdut.gn13) v(xdut.gn14) v(xdut.gn15) v(xdut.gn16)
+ v(xdut.gn17) v(xdut.gn18)
+ i(vguard0) i(vguard1) i(vguard2) i(vguard3) i(vguard4) i(vguard5)
+ i(vguard6) i(vguard7) i(vguard8) i(vguard9) i(vguard10) i(vguard11)
+ i(vguard12) i(vguard13) i(vguard14) i(vguard15) i(vguard16)
+ i(vguard17) i(vguard18) i(vholdsense)
  destroy
  let nibble = nibble + 1
end
.endc

.end
