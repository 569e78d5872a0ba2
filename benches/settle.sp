copsteer settling bench
* ------------------------------------------------------------------------------
* settle.sp  full-scale steps and major carry, DEM off
* ------------------------------------------------------------------------------

.param hi=1

.include spice/copsteer_core.spice
.include spice/copsteer.spice
.include benches/stimulus/settle.inc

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
vdem   dem_source   0 0
rdem   dem_source   dem_en 50

xdut vdd vddop vddon vss iref range dem_en rst_n clk
+ d0 d1 d2 d3 d4 d5 d6 d7 outp outn copsteer

* 1 pF MIM load on each output
xloadp outp vss cap_cmim w=25.82u l=25.82u
xloadn outn vss cap_cmim w=25.82u l=25.82u

* 0.5 LSB is 0.4 mV on a 200 mV step. A 20 ps ceiling and reltol 1e-4
* read the same settling time as 5 ps and 1e-5 to within 5 ps at typ. KLU
* factors the matrix in a quarter of SPARSE's time.
.options method=gear reltol=1e-4 klu
.tran 2p {tstop} 0 20p

.control
* VBN and VBC are probed in the core at the array's ports, and GP and GN
* of every cell at its switch pair
save v(outp) v(outn) v(clk) v(xdut.xcore.vbn) v(xdut.xcore.vbc)
+ v(xdut.xcore.gp0) v(xdut.xcore.gp1) v(xdut.xcore.gp2) v(xdut.xcore.gp3)
+ v(xdut.xcore.gp4) v(xdut.xcore.gp5) v(xdut.xcore.gp6) v(xdut.xcore.gp7)
+ v(xdut.xcore.gp8) v(xdut.xcore.gp9) v(xdut.xcore.gp10) v(xdut.xcore.gp11)
+ v(xdut.xcore.gp12) v(xdut.xcore.gp13) v(xdut.xcore.gp14) v(xdut.xcore.gp15)
+ v(xdut.xcore.gp16) v(xdut.xcore.gp17) v(xdut.xcore.gp18)
+ v(xdut.xcore.gn0) v(xdut.xcore.gn1) v(xdut.xcore.gn2) v(xdut.xcore.gn3)
+ v(xdut.xcore.gn4) v(xdut.xcore.gn5) v(xdut.xcore.gn6) v(xdut.xcore.gn7)
+ v(xdut.xcore.gn8) v(xdut.xcore.gn9) v(xdut.xcore.gn10) v(xdut.xcore.gn11)
+ v(xdut.xcore.gn12) v(xdut.xcore.gn13) v(xdut.xcore.gn14) v(xdut.xcore.gn15)
+ v(xdut.xcore.gn16) v(xdut.xcore.gn17) v(xdut.xcore.gn18)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(outp) v(outn) v(clk) v(xdut.xcore.vbn) v(xdut.xcore.vbc)
+ v(xdut.xcore.gp0) v(xdut.xcore.gp1) v(xdut.xcore.gp2) v(xdut.xcore.gp3)
+ v(xdut.xcore.gp4) v(xdut.xcore.gp5) v(xdut.xcore.gp6) v(xdut.xcore.gp7)
+ v(xdut.xcore.gp8) v(xdut.xcore.gp9) v(xdut.xcore.gp10) v(xdut.xcore.gp11)
+ v(xdut.xcore.gp12) v(xdut.xcore.gp13) v(xdut.xcore.gp14) v(xdut.xcore.gp15)
+ v(xdut.xcore.gp16) v(xdut.xcore.gp17) v(xdut.xcore.gp18)
+ v(xdut.xcore.gn0) v(xdut.xcore.gn1) v(xdut.xcore.gn2) v(xdut.xcore.gn3)
+ v(xdut.xcore.gn4) v(xdut.xcore.gn5) v(xdut.xcore.gn6) v(xdut.xcore.gn7)
+ v(xdut.xcore.gn8) v(xdut.xcore.gn9) v(xdut.xcore.gn10) v(xdut.xcore.gn11)
+ v(xdut.xcore.gn12) v(xdut.xcore.gn13) v(xdut.xcore.gn14) v(xdut.xcore.gn15)
+ v(xdut.xcore.gn16) v(xdut.xcore.gn17) v(xdut.xcore.gn18)
.endc

.end
