copsteer tone bench
* ------------------------------------------------------------------------------
* tone.sp  5-in-64 coherent tone through the whole DAC
* ------------------------------------------------------------------------------

.param hi=1 dem=0

.include spice/copsteer_core.spice
.include spice/copsteer.spice
.include benches/stimulus/tone.inc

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

* static pins through 50 ohm
vrange range_source 0 {hi*vdd}
rrange range_source range 50
vdem   dem_source   0 {dem*vdd}
rdem   dem_source   dem_en 50

xdut vdd vddop vddon vss iref range dem_en rst_n clk
+ d0 d1 d2 d3 d4 d5 d6 d7 outp outn copsteer

* 1 pF MIM load on each output
xloadp outp vss cap_cmim w=25.82u l=25.82u
xloadn outn vss cap_cmim w=25.82u l=25.82u

* Edges set the time step, so a 100 ps ceiling costs little between them.
* reltol 1e-3 reads the same SFDR as 1e-4 to within 0.02 dB at typ, in half
* the time. KLU factors the matrix five times faster than SPARSE. Looser
* step control, by the trapezoidal rule or by xtrtol, moves the 21-in-64
* spur and the hold margin, so gear stays with the trtol of 1 that ngspice
* sets for XSPICE devices (doc/notes/tone-run-time.rst).
.options method=gear reltol=1e-3 klu
.tran 10p {tstop} 0 100p

.control
set noinit
save v(outp) v(outn) v(xdut.clkd) i(vdd) i(vddop) i(vddon) i(v.xdut.xcore.vdrv)
+ v(xdut.xcore.dl0) v(xdut.xcore.dl1) v(xdut.xcore.dl2) v(xdut.xcore.dl3)
+ v(xdut.xcore.dl4) v(xdut.xcore.dl5) v(xdut.xcore.dl6) v(xdut.xcore.dl7)
+ v(xdut.xcore.dl8) v(xdut.xcore.dl9) v(xdut.xcore.dl10) v(xdut.xcore.dl11)
+ v(xdut.xcore.dl12) v(xdut.xcore.dl13) v(xdut.xcore.dl14) v(xdut.xcore.dl15)
+ v(xdut.xcore.dl16) v(xdut.xcore.dl17) v(xdut.xcore.dl18)
run
rusage all
let clkd = v(xdut.clkd)
let idrv = i(v.xdut.xcore.vdrv)
let dl0 = v(xdut.xcore.dl0)
let dl1 = v(xdut.xcore.dl1)
let dl2 = v(xdut.xcore.dl2)
let dl3 = v(xdut.xcore.dl3)
let dl4 = v(xdut.xcore.dl4)
let dl5 = v(xdut.xcore.dl5)
let dl6 = v(xdut.xcore.dl6)
let dl7 = v(xdut.xcore.dl7)
let dl8 = v(xdut.xcore.dl8)
let dl9 = v(xdut.xcore.dl9)
let dl10 = v(xdut.xcore.dl10)
let dl11 = v(xdut.xcore.dl11)
let dl12 = v(xdut.xcore.dl12)
let dl13 = v(xdut.xcore.dl13)
let dl14 = v(xdut.xcore.dl14)
let dl15 = v(xdut.xcore.dl15)
let dl16 = v(xdut.xcore.dl16)
let dl17 = v(xdut.xcore.dl17)
let dl18 = v(xdut.xcore.dl18)
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(outp) v(outn) clkd i(vdd) i(vddop) i(vddon) idrv
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 dl16 dl17 dl18
.endc

.end
