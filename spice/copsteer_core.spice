* ------------------------------------------------------------------------------
* copsteer_core.spice  analog top of copsteer with clock buffer
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

.subckt copsteer_core VDD VDDOP VDDON VSS IREF RANGE CLK
+ U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14
+ B0 B1 B2 B3 OUTP OUTN CLKD

* bias and current sources
xbias IREF RANGE VBN VBC VDD VSS copsteer_bias
xarray T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 VBN VBC VSS copsteer_array

* clock buffer
* CLKD also clocks the logic, so the logic's outputs launch from the edge
* that has just closed the latches.
xclk1 CLKI CLK VDD VSS sg13g2_buf_4
xclk2 CLKD CLKI VDD VSS sg13g2_buf_16
* CLKD runs about 300 um along the 19 drivers at 0.13 fF/um
xclkwire CLKD VSS cparasitic C=40f

* logic to latch buffers
xbu0 DL0 U0 VDD VSS sg13g2_buf_1
xbu1 DL1 U1 VDD VSS sg13g2_buf_1
xbu2 DL2 U2 VDD VSS sg13g2_buf_1
xbu3 DL3 U3 VDD VSS sg13g2_buf_1
xbu4 DL4 U4 VDD VSS sg13g2_buf_1
xbu5 DL5 U5 VDD VSS sg13g2_buf_1
xbu6 DL6 U6 VDD VSS sg13g2_buf_1
xbu7 DL7 U7 VDD VSS sg13g2_buf_1
xbu8 DL8 U8 VDD VSS sg13g2_buf_1
xbu9 DL9 U9 VDD VSS sg13g2_buf_1
xbu10 DL10 U10 VDD VSS sg13g2_buf_1
xbu11 DL11 U11 VDD VSS sg13g2_buf_1
xbu12 DL12 U12 VDD VSS sg13g2_buf_1
xbu13 DL13 U13 VDD VSS sg13g2_buf_1
xbu14 DL14 U14 VDD VSS sg13g2_buf_1
xbb0 DL15 B0 VDD VSS sg13g2_buf_1
xbb1 DL16 B1 VDD VSS sg13g2_buf_1
xbb2 DL17 B2 VDD VSS sg13g2_buf_1
xbb3 DL18 B3 VDD VSS sg13g2_buf_1

* latches and drivers
* The drivers take VDD through their own 0 V source, so that a bench can read
* their supply current as i(v.xdut.xcore.vdrv).
vdrv VDD VDRV 0
xdrv0 DL0 CLKD GP0 GN0 VDRV VSS copsteer_driver
xdrv1 DL1 CLKD GP1 GN1 VDRV VSS copsteer_driver
xdrv2 DL2 CLKD GP2 GN2 VDRV VSS copsteer_driver
xdrv3 DL3 CLKD GP3 GN3 VDRV VSS copsteer_driver
xdrv4 DL4 CLKD GP4 GN4 VDRV VSS copsteer_driver
xdrv5 DL5 CLKD GP5 GN5 VDRV VSS copsteer_driver
xdrv6 DL6 CLKD GP6 GN6 VDRV VSS copsteer_driver
xdrv7 DL7 CLKD GP7 GN7 VDRV VSS copsteer_driver
xdrv8 DL8 CLKD GP8 GN8 VDRV VSS copsteer_driver
xdrv9 DL9 CLKD GP9 GN9 VDRV VSS copsteer_driver
xdrv10 DL10 CLKD GP10 GN10 VDRV VSS copsteer_driver
xdrv11 DL11 CLKD GP11 GN11 VDRV VSS copsteer_driver
xdrv12 DL12 CLKD GP12 GN12 VDRV VSS copsteer_driver
xdrv13 DL13 CLKD GP13 GN13 VDRV VSS copsteer_driver
xdrv14 DL14 CLKD GP14 GN14 VDRV VSS copsteer_driver
xdrv15 DL15 CLKD GP15 GN15 VDRV VSS copsteer_driver
xdrv16 DL16 CLKD GP16 GN16 VDRV VSS copsteer_driver
xdrv17 DL17 CLKD GP17 GN17 VDRV VSS copsteer_driver
xdrv18 DL18 CLKD GP18 GN18 VDRV VSS copsteer_driver

* switches sized by cell weight: unary cells of 16 units, binary cells
* of 1, 2, 4 and 8
xsw0 T0 GP0 GN0 OUTP OUTN VSS copsteer_switch units=16
xsw1 T1 GP1 GN1 OUTP OUTN VSS copsteer_switch units=16
xsw2 T2 GP2 GN2 OUTP OUTN VSS copsteer_switch units=16
xsw3 T3 GP3 GN3 OUTP OUTN VSS copsteer_switch units=16
xsw4 T4 GP4 GN4 OUTP OUTN VSS copsteer_switch units=16
xsw5 T5 GP5 GN5 OUTP OUTN VSS copsteer_switch units=16
xsw6 T6 GP6 GN6 OUTP OUTN VSS copsteer_switch units=16
xsw7 T7 GP7 GN7 OUTP OUTN VSS copsteer_switch units=16
xsw8 T8 GP8 GN8 OUTP OUTN VSS copsteer_switch units=16
xsw9 T9 GP9 GN9 OUTP OUTN VSS copsteer_switch units=16
xsw10 T10 GP10 GN10 OUTP OUTN VSS copsteer_switch units=16
xsw11 T11 GP11 GN11 OUTP OUTN VSS copsteer_switch units=16
xsw12 T12 GP12 GN12 OUTP OUTN VSS copsteer_switch units=16
xsw13 T13 GP13 GN13 OUTP OUTN VSS copsteer_switch units=16
xsw14 T14 GP14 GN14 OUTP OUTN VSS copsteer_switch units=16
xsw15 T15 GP15 GN15 OUTP OUTN VSS copsteer_switch units=1
xsw16 T16 GP16 GN16 OUTP OUTN VSS copsteer_switch units=2
xsw17 T17 GP17 GN17 OUTP OUTN VSS copsteer_switch units=4
xsw18 T18 GP18 GN18 OUTP OUTN VSS copsteer_switch units=8

* terminations
xterm OUTP OUTN VDDOP VDDON VSS copsteer_term
.ends copsteer_core
