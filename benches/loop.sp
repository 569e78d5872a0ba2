copsteer bias loop bench
* ------------------------------------------------------------------------------
* loop.sp  loop gain of the range mirror, two breaks on VBN
* ------------------------------------------------------------------------------

.param hi=1

* copsteer_bias with the drains and sources on VBN moved to VBND and the
* reference sources' gates moved to VBNR
.include build/loop/copsteer_bias_loop.spice

* ------------------------------------------------------------------------------
* Supplies, reference and range
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* reference current, 100 uA with 2 Mohm and 1 pF, out of compliance near VDD
biref vdd  iref i=100u*tanh((v(vdd)-v(iref))/0.1)
rref  iref vss  2meg
cref  iref vss  1p

vrange range_source 0 {hi*vdd}
rrange range_source range 50

* ------------------------------------------------------------------------------
* Bias, array and its load
* ------------------------------------------------------------------------------

xbias iref range vbn vbc vdd vss vbnd vbnr copsteer_bias_loop

* Each probe closes its break at DC and is a short while the other break is
* measured. vbreak and vbreakr carry the voltage injections and ibreak and
* ibreakr the current injections into the gate sides.
vbreak  vbn  vbnd dc 0 ac 0
ibreak  0    vbn  dc 0 ac 0
vbreakr vbnr vbn  dc 0 ac 0
ibreakr 0    vbnr dc 0 ac 0

xarray t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ vbn vbc vss copsteer_array

* Every cell steers into OUTP through its own switch, so each tail sits at
* the switch's source voltage with full scale on one output.
xsw0  t0  vdd vss outp outn vss copsteer_switch units=16
xsw1  t1  vdd vss outp outn vss copsteer_switch units=16
xsw2  t2  vdd vss outp outn vss copsteer_switch units=16
xsw3  t3  vdd vss outp outn vss copsteer_switch units=16
xsw4  t4  vdd vss outp outn vss copsteer_switch units=16
xsw5  t5  vdd vss outp outn vss copsteer_switch units=16
xsw6  t6  vdd vss outp outn vss copsteer_switch units=16
xsw7  t7  vdd vss outp outn vss copsteer_switch units=16
xsw8  t8  vdd vss outp outn vss copsteer_switch units=16
xsw9  t9  vdd vss outp outn vss copsteer_switch units=16
xsw10 t10 vdd vss outp outn vss copsteer_switch units=16
xsw11 t11 vdd vss outp outn vss copsteer_switch units=16
xsw12 t12 vdd vss outp outn vss copsteer_switch units=16
xsw13 t13 vdd vss outp outn vss copsteer_switch units=16
xsw14 t14 vdd vss outp outn vss copsteer_switch units=16
xsw15 t15 vdd vss outp outn vss copsteer_switch units=1
xsw16 t16 vdd vss outp outn vss copsteer_switch units=2
xsw17 t17 vdd vss outp outn vss copsteer_switch units=4
xsw18 t18 vdd vss outp outn vss copsteer_switch units=8

xterm outp outn vdd vdd vss copsteer_term

.options method=gear reltol=1e-5 klu

* ------------------------------------------------------------------------------
* Two injections at each break
* ------------------------------------------------------------------------------

* The transient operating point is off, so that an operating point that gmin
* and source stepping cannot find fails the run.
.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
op
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let outp_v = v(outp)
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "out_low_v = $&outp_v"

* VBN, Md's drain from its gate
alter @vbreak[acmag] = 1
ac dec 20 1k 10g
wrdata loop_voltage.dat v(vbn) v(vbnd)

alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 20 1k 10g
wrdata loop_current.dat i(vbreak)

* reference sources' gates, VBNR from VBN
alter @ibreak[acmag] = 0
alter @vbreakr[acmag] = 1
ac dec 20 1k 10g
wrdata loop_ref_voltage.dat v(vbnr) v(vbn)

alter @vbreakr[acmag] = 0
alter @ibreakr[acmag] = 1
ac dec 20 1k 10g
wrdata loop_ref_current.dat i(vbreakr)
.endc

.end
