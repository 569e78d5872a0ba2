v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
copsteer_level.sch  shared low level of the switch drivers
----------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -360 -400 0 0 {name=p1 lab=VBN}
C {ipin.sym} -360 -360 0 0 {name=p2 lab=VBC}
C {opin.sym} -360 -320 0 0 {name=p3 lab=VLO}
C {iopin.sym} -360 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -360 -240 0 0 {name=p5 lab=VSS}
T {replica tail current} -60 -460 0 0 0.35 0.35 {}
N 20 -330 140 -330 {lab=PD}
C {lab_pin.sym} 140 -330 0 1 {name=l1 sig_type=std_logic lab=PD}
N -20 -300 -60 -300 {lab=VBC}
C {lab_pin.sym} -60 -300 0 0 {name=l2 sig_type=std_logic lab=VBC}
N 20 -270 140 -270 {lab=RM}
C {lab_pin.sym} 140 -270 0 1 {name=l3 sig_type=std_logic lab=RM}
N 20 -300 140 -300 {lab=VSS}
C {lab_pin.sym} 140 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MRC
l=0.5u
w=32u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {Four units' cascode fingers, 1.0u x 0.5u each} 260 -330 0 0 0.25 0.25 {}
N 20 -130 140 -130 {lab=RM}
C {lab_pin.sym} 140 -130 0 1 {name=l5 sig_type=std_logic lab=RM}
N -20 -100 -60 -100 {lab=VBN}
C {lab_pin.sym} -60 -100 0 0 {name=l6 sig_type=std_logic lab=VBN}
N 20 -70 140 -70 {lab=VSS}
C {lab_pin.sym} 140 -70 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 20 -100 140 -100 {lab=VSS}
C {lab_pin.sym} 140 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MRS
l=2u
w=19.2u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {Four units' source fingers, 0.6u x 2u each: 63 uA at 4 mA,\n31 uA at 2 mA. Four units only, to keep the load on VBN small.} 260 -130 0 0 0.25 0.25 {}
T {mirrors} 1040 -460 0 0 0.35 0.35 {}
N 1120 -330 1240 -330 {lab=VDD}
C {lab_pin.sym} 1240 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 1080 -300 1040 -300 {lab=PD}
C {lab_pin.sym} 1040 -300 0 0 {name=l10 sig_type=std_logic lab=PD}
N 1120 -270 1240 -270 {lab=PD}
C {lab_pin.sym} 1240 -270 0 1 {name=l11 sig_type=std_logic lab=PD}
N 1120 -300 1240 -300 {lab=VDD}
C {lab_pin.sym} 1240 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MPD
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {Diode of the replica current} 1360 -330 0 0 0.25 0.25 {}
N 1120 -130 1240 -130 {lab=VDD}
C {lab_pin.sym} 1240 -130 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 1080 -100 1040 -100 {lab=PD}
C {lab_pin.sym} 1040 -100 0 0 {name=l14 sig_type=std_logic lab=PD}
N 1120 -70 1240 -70 {lab=ND}
C {lab_pin.sym} 1240 -70 0 1 {name=l15 sig_type=std_logic lab=ND}
N 1120 -100 1240 -100 {lab=VDD}
C {lab_pin.sym} 1240 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPM
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {1:1 into the sink's diode} 1360 -130 0 0 0.25 0.25 {}
N 1120 70 1240 70 {lab=ND}
C {lab_pin.sym} 1240 70 0 1 {name=l17 sig_type=std_logic lab=ND}
N 1080 100 1040 100 {lab=ND}
C {lab_pin.sym} 1040 100 0 0 {name=l18 sig_type=std_logic lab=ND}
N 1120 130 1240 130 {lab=VSS}
C {lab_pin.sym} 1240 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1120 100 1240 100 {lab=VSS}
C {lab_pin.sym} 1240 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MND
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {Diode of the sink mirror} 1360 70 0 0 0.25 0.25 {}
N 1120 270 1240 270 {lab=VLO}
C {lab_pin.sym} 1240 270 0 1 {name=l21 sig_type=std_logic lab=VLO}
N 1080 300 1040 300 {lab=ND}
C {lab_pin.sym} 1040 300 0 0 {name=l22 sig_type=std_logic lab=ND}
N 1120 330 1240 330 {lab=VSS}
C {lab_pin.sym} 1240 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1120 300 1240 300 {lab=VSS}
C {lab_pin.sym} 1240 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MSK
l=0.5u
w=64u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {1:16, 1 mA at 4 mA. It pulls VLO back after the falling gates\nhave raised it, at about 25 mV/ns on the decoupling.} 1360 270 0 0 0.25 0.25 {}
T {level} 2140 -460 0 0 0.35 0.35 {}
N 2220 -330 2340 -330 {lab=VDD}
C {lab_pin.sym} 2340 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 2180 -300 2140 -300 {lab=VDD}
C {lab_pin.sym} 2140 -300 0 0 {name=l26 sig_type=std_logic lab=VDD}
N 2220 -270 2340 -270 {lab=VLO}
C {lab_pin.sym} 2340 -270 0 1 {name=l27 sig_type=std_logic lab=VLO}
N 2220 -300 2340 -300 {lab=VSS}
C {lab_pin.sym} 2340 -300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=MFO
l=0.5u
w=40u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {Replica of an on switch: gate at VDD and the switch's L, at four times\nits current density. VLO sits below the tail by the extra VGS:\n80 to 130 mV at typ, slow and fast.} 2460 -330 0 0 0.25 0.25 {}
T {decoupling} 3240 -460 0 0 0.35 0.35 {}
N 3320 -330 3440 -330 {lab=VDD}
C {lab_pin.sym} 3440 -330 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 3280 -300 3240 -300 {lab=VLO}
C {lab_pin.sym} 3240 -300 0 0 {name=l30 sig_type=std_logic lab=VLO}
N 3320 -270 3440 -270 {lab=VDD}
C {lab_pin.sym} 3440 -270 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 3320 -300 3440 -300 {lab=VDD}
C {lab_pin.sym} 3440 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=MCD
l=5u
w=900u
ng=90
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {PMOS capacitor to VDD, about 58 pF in 4500 um2, inverted at every\ncorner. 3000 um2 left 10.1 mV on a falling gate at 1 ns, typ.} 3560 -330 0 0 0.25 0.25 {}
