copsteer model skew bench
* ------------------------------------------------------------------------------
* skew.sp  delay and feedthrough charge of each cell weight
* ------------------------------------------------------------------------------

.param hi=1

* supplies
vdd   vdd   0 {vdd}
vss   vss   0 0

* reference and range pin as on the tone bench
biref  vdd  iref i=100u*tanh((v(vdd)-v(iref))/0.1)
rref   iref vss  2meg
cref   iref vss  1p
vrange range_source 0 {hi*vdd}
rrange range_source range 50

xbias  iref range vbn vbc vdd vss copsteer_bias
xarray t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 vbn vbc vss copsteer_array

* clock through 50 ohm and the core's buffer, falling edges at 2 + 4k ns
vclk  clk_source 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
rclk  clk_source clk 50
xclk1 clki clk  vdd vss sg13g2_buf_4
xclk2 clkd clki vdd vss sg13g2_buf_16
xclkwire clkd vss cparasitic C=40f

* Unary cell 0 and the four binary cells step together, the other unary cells
* staying on OUTN. A switch's falling gate lands slowly, so a cell's delay
* depends on the periods since its last step. The steps come at the falling
* clock edges 10 + 4k ns, up at k = 0, 2, 6 and 12 and down at k = 1, 4, 9
* and 20, so each direction is seen after holds of 1, 2, 3 and 8 periods, the
* first step up leaving the operating point. The data move 0.5 ns after each
* rising edge, as the logic's outputs would.
vstep step_source 0 pwl(0 0 8.5n 0 8.55n {vdd} 12.5n {vdd} 12.55n 0 16.5n 0 16.55n {vdd}
+ 24.5n {vdd} 24.55n 0 32.5n 0 32.55n {vdd} 44.5n {vdd} 44.55n 0 56.5n 0 56.55n {vdd}
+ 88.5n {vdd} 88.55n 0)
rstep step_source step 50
xbstep dstep step vdd vss sg13g2_buf_1
xboff  doff  vss  vdd vss sg13g2_buf_1
xdrv0 dstep clkd gp0 gn0 vdd vss copsteer_driver
xdrv1 doff clkd gp1 gn1 vdd vss copsteer_driver
xdrv2 doff clkd gp2 gn2 vdd vss copsteer_driver
xdrv3 doff clkd gp3 gn3 vdd vss copsteer_driver
xdrv4 doff clkd gp4 gn4 vdd vss copsteer_driver
xdrv5 doff clkd gp5 gn5 vdd vss copsteer_driver
xdrv6 doff clkd gp6 gn6 vdd vss copsteer_driver
xdrv7 doff clkd gp7 gn7 vdd vss copsteer_driver
xdrv8 doff clkd gp8 gn8 vdd vss copsteer_driver
xdrv9 doff clkd gp9 gn9 vdd vss copsteer_driver
xdrv10 doff clkd gp10 gn10 vdd vss copsteer_driver
xdrv11 doff clkd gp11 gn11 vdd vss copsteer_driver
xdrv12 doff clkd gp12 gn12 vdd vss copsteer_driver
xdrv13 doff clkd gp13 gn13 vdd vss copsteer_driver
xdrv14 doff clkd gp14 gn14 vdd vss copsteer_driver
xdrv15 dstep clkd gp15 gn15 vdd vss copsteer_driver
xdrv16 dstep clkd gp16 gn16 vdd vss copsteer_driver
xdrv17 dstep clkd gp17 gn17 vdd vss copsteer_driver
xdrv18 dstep clkd gp18 gn18 vdd vss copsteer_driver

* switches sized by cell weight, each drain through its own ammeter
xsw0 t0 gp0 gn0 outp0 outn0 vss copsteer_switch units=16
xsw1 t1 gp1 gn1 outp1 outn1 vss copsteer_switch units=16
xsw2 t2 gp2 gn2 outp2 outn2 vss copsteer_switch units=16
xsw3 t3 gp3 gn3 outp3 outn3 vss copsteer_switch units=16
xsw4 t4 gp4 gn4 outp4 outn4 vss copsteer_switch units=16
xsw5 t5 gp5 gn5 outp5 outn5 vss copsteer_switch units=16
xsw6 t6 gp6 gn6 outp6 outn6 vss copsteer_switch units=16
xsw7 t7 gp7 gn7 outp7 outn7 vss copsteer_switch units=16
xsw8 t8 gp8 gn8 outp8 outn8 vss copsteer_switch units=16
xsw9 t9 gp9 gn9 outp9 outn9 vss copsteer_switch units=16
xsw10 t10 gp10 gn10 outp10 outn10 vss copsteer_switch units=16
xsw11 t11 gp11 gn11 outp11 outn11 vss copsteer_switch units=16
xsw12 t12 gp12 gn12 outp12 outn12 vss copsteer_switch units=16
xsw13 t13 gp13 gn13 outp13 outn13 vss copsteer_switch units=16
xsw14 t14 gp14 gn14 outp14 outn14 vss copsteer_switch units=16
xsw15 t15 gp15 gn15 outp15 outn15 vss copsteer_switch units=1
xsw16 t16 gp16 gn16 outp16 outn16 vss copsteer_switch units=2
xsw17 t17 gp17 gn17 outp17 outn17 vss copsteer_switch units=4
xsw18 t18 gp18 gn18 outp18 outn18 vss copsteer_switch units=8
vmp0 outp outp0 0
vmn0 outn outn0 0
vmp1 outp outp1 0
vmn1 outn outn1 0
vmp2 outp outp2 0
vmn2 outn outn2 0
vmp3 outp outp3 0
vmn3 outn outn3 0
vmp4 outp outp4 0
vmn4 outn outn4 0
vmp5 outp outp5 0
vmn5 outn outn5 0
vmp6 outp outp6 0
vmn6 outn outn6 0
vmp7 outp outp7 0
vmn7 outn outn7 0
vmp8 outp outp8 0
vmn8 outn outn8 0
vmp9 outp outp9 0
vmn9 outn outn9 0
vmp10 outp outp10 0
vmn10 outn outn10 0
vmp11 outp outp11 0
vmn11 outn outn11 0
vmp12 outp outp12 0
vmn12 outn outn12 0
vmp13 outp outp13 0
vmn13 outn outn13 0
vmp14 outp outp14 0
vmn14 outn outn14 0
vmp15 outp outp15 0
vmn15 outn outn15 0
vmp16 outp outp16 0
vmn16 outn outn16 0
vmp17 outp outp17 0
vmn17 outn outn17 0
vmp18 outp outp18 0
vmn18 outn outn18 0

* Both outputs are held at the mid-scale level of a 25 ohm termination, so
* that a cell's tail returns to the same voltage on either side and the step
* areas below hold no tail charge. The model adds that from its state space.
vop outp 0 {vdd - (1 + hi) * 25m}
von outn 0 {vdd - (1 + hi) * 25m}

* The delays are read to a tenth of a picosecond, so the time step has a
* 20 ps ceiling. With 100 ps they moved by up to 3 ps at typ and 2 mA, and
* their change with the hold by 0.4 ps.
.options method=gear reltol=1e-3

.control
save i(vmp0) i(vmn0) i(vmp15) i(vmn15) i(vmp16) i(vmn16)
+ i(vmp17) i(vmn17) i(vmp18) i(vmn18)
+ @n.xsw0.xmsp.nsg13_lv_nmos[ids] @n.xsw0.xmsn.nsg13_lv_nmos[ids]
+ @n.xsw15.xmsp.nsg13_lv_nmos[ids] @n.xsw15.xmsn.nsg13_lv_nmos[ids]
+ @n.xsw16.xmsp.nsg13_lv_nmos[ids] @n.xsw16.xmsn.nsg13_lv_nmos[ids]
+ @n.xsw17.xmsp.nsg13_lv_nmos[ids] @n.xsw17.xmsn.nsg13_lv_nmos[ids]
+ @n.xsw18.xmsp.nsg13_lv_nmos[ids] @n.xsw18.xmsn.nsg13_lv_nmos[ids]
tran 5p 93.9n 0 20p

* channel and drain currents of each switch, for model.blocks.cell_timing
let cp0 = @n.xsw0.xmsp.nsg13_lv_nmos[ids]
let cn0 = @n.xsw0.xmsn.nsg13_lv_nmos[ids]
let dp0 = i(vmp0)
let dn0 = i(vmn0)
let cp15 = @n.xsw15.xmsp.nsg13_lv_nmos[ids]
let cn15 = @n.xsw15.xmsn.nsg13_lv_nmos[ids]
let dp15 = i(vmp15)
let dn15 = i(vmn15)
let cp16 = @n.xsw16.xmsp.nsg13_lv_nmos[ids]
let cn16 = @n.xsw16.xmsn.nsg13_lv_nmos[ids]
let dp16 = i(vmp16)
let dn16 = i(vmn16)
let cp17 = @n.xsw17.xmsp.nsg13_lv_nmos[ids]
let cn17 = @n.xsw17.xmsn.nsg13_lv_nmos[ids]
let dp17 = i(vmp17)
let dn17 = i(vmn17)
let cp18 = @n.xsw18.xmsp.nsg13_lv_nmos[ids]
let cn18 = @n.xsw18.xmsn.nsg13_lv_nmos[ids]
let dp18 = i(vmp18)
let dn18 = i(vmn18)
set wr_singlescale
set wr_vecnames
wrdata @DATA@ cp0 cn0 dp0 dn0 cp15 cn15 dp15 dn15 cp16 cn16 dp16 dn16 cp17 cn17 dp17 dn17 cp18 cn18 dp18 dn18
quit
.endc
