copsteer model skew bench
* ------------------------------------------------------------------------------
* skew.sp  switching instant of each cell weight
* ------------------------------------------------------------------------------

.param hi=1

* supplies
vdd   vdd   0 {vdd}
vddop vddop 0 {vdd}
vddon vddon 0 {vdd}
vss   vss   0 0

* reference and range pin as on the tone bench
biref  vdd  iref i=100u*tanh((v(vdd)-v(iref))/0.1)
rref   iref vss  2meg
cref   iref vss  1p
vrange range_source 0 {hi*vdd}
rrange range_source range 50

xbias  iref range vbn vbc vdd vss copsteer_bias
xarray t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 vbn vbc vss copsteer_array

* clock through 50 ohm and the core's buffer, falling edges at 2, 6, 10 and 14 ns
vclk  clk_source 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
rclk  clk_source clk 50
xclk1 clki clk  vdd vss sg13g2_buf_4
xclk2 clkd clki vdd vss sg13g2_buf_16
xclkwire clkd vss cparasitic C=40f

* Unary cell 0 and the four binary cells step up at the third falling edge
* and down at the fourth, and the data move 0.5 ns after each rising edge, as
* the logic's outputs would. The other unary cells stay on OUTN.
vstep step_source 0 pwl(0 0 8.5n 0 8.55n {vdd} 12.5n {vdd} 12.55n 0)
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

* switches sized by cell weight, each drain pair through its own ammeter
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

* terminations and 1 pF MIM loads
xterm  outp outn vddop vddon vss copsteer_term
xloadp outp vss cap_cmim w=25.82u l=25.82u
xloadn outn vss cap_cmim w=25.82u l=25.82u

.options method=gear reltol=1e-3

.control
save i(vmp0) i(vmn0) i(vmp15) i(vmn15) i(vmp16) i(vmn16) i(vmp17) i(vmn17) i(vmp18) i(vmn18)
tran 5p 15.5n 0 50p

* Each delay runs from the clock source's falling edge (10.025 ns up, 14.025 ns
* down) to the mean of the two drains' half-current crossings.
meas tran on0 find i(vmp0) at=13.9n
let half0 = on0 / 2
meas tran tpu0 when i(vmp0)=$&half0 rise=1 from=9n to=13n
meas tran tnu0 when i(vmn0)=$&half0 fall=1 from=9n to=13n
meas tran tpd0 when i(vmp0)=$&half0 fall=1 from=13n to=15.5n
meas tran tnd0 when i(vmn0)=$&half0 rise=1 from=13n to=15.5n
let up0 = ((tpu0 + tnu0) / 2 - 10.025n) * 1e12
let down0 = ((tpd0 + tnd0) / 2 - 14.025n) * 1e12
let cell0 = on0 * 1e6
echo "delay_up_16_ps = $&up0"
echo "delay_down_16_ps = $&down0"
echo "current_16_ua = $&cell0"

meas tran on18 find i(vmp18) at=13.9n
let half18 = on18 / 2
meas tran tpu18 when i(vmp18)=$&half18 rise=1 from=9n to=13n
meas tran tnu18 when i(vmn18)=$&half18 fall=1 from=9n to=13n
meas tran tpd18 when i(vmp18)=$&half18 fall=1 from=13n to=15.5n
meas tran tnd18 when i(vmn18)=$&half18 rise=1 from=13n to=15.5n
let up18 = ((tpu18 + tnu18) / 2 - 10.025n) * 1e12
let down18 = ((tpd18 + tnd18) / 2 - 14.025n) * 1e12
let cell18 = on18 * 1e6
echo "delay_up_8_ps = $&up18"
echo "delay_down_8_ps = $&down18"
echo "current_8_ua = $&cell18"

meas tran on17 find i(vmp17) at=13.9n
let half17 = on17 / 2
meas tran tpu17 when i(vmp17)=$&half17 rise=1 from=9n to=13n
meas tran tnu17 when i(vmn17)=$&half17 fall=1 from=9n to=13n
meas tran tpd17 when i(vmp17)=$&half17 fall=1 from=13n to=15.5n
meas tran tnd17 when i(vmn17)=$&half17 rise=1 from=13n to=15.5n
let up17 = ((tpu17 + tnu17) / 2 - 10.025n) * 1e12
let down17 = ((tpd17 + tnd17) / 2 - 14.025n) * 1e12
let cell17 = on17 * 1e6
echo "delay_up_4_ps = $&up17"
echo "delay_down_4_ps = $&down17"
echo "current_4_ua = $&cell17"

meas tran on16 find i(vmp16) at=13.9n
let half16 = on16 / 2
meas tran tpu16 when i(vmp16)=$&half16 rise=1 from=9n to=13n
meas tran tnu16 when i(vmn16)=$&half16 fall=1 from=9n to=13n
meas tran tpd16 when i(vmp16)=$&half16 fall=1 from=13n to=15.5n
meas tran tnd16 when i(vmn16)=$&half16 rise=1 from=13n to=15.5n
let up16 = ((tpu16 + tnu16) / 2 - 10.025n) * 1e12
let down16 = ((tpd16 + tnd16) / 2 - 14.025n) * 1e12
let cell16 = on16 * 1e6
echo "delay_up_2_ps = $&up16"
echo "delay_down_2_ps = $&down16"
echo "current_2_ua = $&cell16"

meas tran on15 find i(vmp15) at=13.9n
let half15 = on15 / 2
meas tran tpu15 when i(vmp15)=$&half15 rise=1 from=9n to=13n
meas tran tnu15 when i(vmn15)=$&half15 fall=1 from=9n to=13n
meas tran tpd15 when i(vmp15)=$&half15 fall=1 from=13n to=15.5n
meas tran tnd15 when i(vmn15)=$&half15 rise=1 from=13n to=15.5n
let up15 = ((tpu15 + tnu15) / 2 - 10.025n) * 1e12
let down15 = ((tpd15 + tnd15) / 2 - 14.025n) * 1e12
let cell15 = on15 * 1e6
echo "delay_up_1_ps = $&up15"
echo "delay_down_1_ps = $&down15"
echo "current_1_ua = $&cell15"

quit
.endc
