v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
copsteer_driver.sch  latch and reduced-swing switch driver
----------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
T {clock and data inputs} -60 -460 0 0 0.35 0.35 {}
T {Local CLK inverter for the NMOS side of the latch.
Small because 19 CLK pins share one buffer.} 260 -330 0 0 0.25 0.25 {}
T {Pairs with MCKP} 260 -130 0 0 0.25 0.25 {}
T {Input inverter. With MI0P, about 8 fF on D for the kit buf_1} 260 70 0 0 0.25 0.25 {}
T {Pairs with MI1P} 260 270 0 0 0.25 0.25 {}
T {Second inverter, from DB and not from DN. DP and DN drive X and Y
through the open latch against the keeper. Fed from DN, it passed the
charge DN gives Y when the latch opens on to DP, so the P side lagged
the N side by 4 to 9 ps and the current crossed 1 to 4 ps later in
one direction than the other: an even-order error.} 260 470 0 0 0.25 0.25 {}
T {Pairs with MI2P} 260 670 0 0 0.25 0.25 {}
T {latch, open while CLK is low} 1040 -460 0 0 0.35 0.35 {}
T {Turned on directly by the falling CLK, so the rising one
of X and Y comes first and starts the output edges} 1360 -330 0 0 0.25 0.25 {}
T {NMOS half of the gate, on once CLKB has risen} 1360 -130 0 0 0.25 0.25 {}
T {Same as the X gate, so both paths match} 1360 70 0 0 0.25 0.25 {}
T {Same as the X gate, so both paths match} 1360 270 0 0 0.25 0.25 {}
T {Weak keeper, 0.15u/0.5u. Holds X and Y while CLK is high
and gives way to the open gate.} 1360 470 0 0 0.25 0.25 {}
T {Weak keeper, 0.15u/0.5u. Holds X and Y while CLK is high
and gives way to the open gate.} 1360 670 0 0 0.25 0.25 {}
T {Weak keeper, 0.15u/0.5u. Holds X and Y while CLK is high
and gives way to the open gate.} 1360 870 0 0 0.25 0.25 {}
T {Weak keeper, 0.15u/0.5u. Holds X and Y while CLK is high
and gives way to the open gate.} 1360 1070 0 0 0.25 0.25 {}
T {predrivers} 2140 -460 0 0 0.35 0.35 {}
T {0.6u lets P rise slowly. This holds off the falling GN edge
and raises the crossing of GP and GN.} 2460 -330 0 0 0.25 0.25 {}
T {3u pulls P down fast, which starts the rising GP edge} 2460 -130 0 0 0.25 0.25 {}
T {As MPP, for N and the falling GP edge} 2460 70 0 0 0.25 0.25 {}
T {As MPN, for N and the rising GN edge} 2460 270 0 0 0.25 0.25 {}
T {output stages} 3240 -460 0 0 0.35 0.35 {}
T {12u charges 16 slice gates and wiring (about 0.3 pF).
With 8u the crossing at ss, -40 C was 1.03 V and T dipped to 0.553 V.} 3560 -330 0 0 0.25 0.25 {}
T {PMOS pull-down stops near its VTP, which raises the low level.
With MOPB's bleed the level is 0.73 V typ, 0.78 V ss -40 C and
0.64 V ff 85 C 1.14 V. A wider one lands faster on less bleed but
speeds the fall against the rising side, so the tail dips and kicks VBN.} 3560 -130 0 0 0.25 0.25 {}
T {As MOPU, for GN} 3560 70 0 0 0.25 0.25 {}
T {As MOPD, for GN} 3560 270 0 0 0.25 0.25 {}
T {wire loads} 4340 -460 0 0 0.35 0.35 {}
T {Route from the driver to the slices of its cell,
about 40 um of Metal2. The runs along the slices
are in copsteer_switch.} 4510 -330 0 0 0.25 0.25 {}
T {As for GP} 4510 -170 0 0 0.25 0.25 {}
C {ipin.sym} -360 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -360 -360 0 0 {name=p2 lab=CLK}
C {opin.sym} -360 -320 0 0 {name=p3 lab=GP}
C {opin.sym} -360 -280 0 0 {name=p4 lab=GN}
C {iopin.sym} -360 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -360 -200 0 0 {name=p6 lab=VSS}
N 20 -330 140 -330 {lab=VDD}
C {lab_pin.sym} 140 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -20 -300 -60 -300 {lab=CLK}
C {lab_pin.sym} -60 -300 0 0 {name=l2 sig_type=std_logic lab=CLK}
N 20 -270 140 -270 {lab=CLKB}
C {lab_pin.sym} 140 -270 0 1 {name=l3 sig_type=std_logic lab=CLKB}
N 20 -300 140 -300 {lab=VDD}
C {lab_pin.sym} 140 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MCKP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 -130 140 -130 {lab=CLKB}
C {lab_pin.sym} 140 -130 0 1 {name=l5 sig_type=std_logic lab=CLKB}
N -20 -100 -60 -100 {lab=CLK}
C {lab_pin.sym} -60 -100 0 0 {name=l6 sig_type=std_logic lab=CLK}
N 20 -70 140 -70 {lab=VSS}
C {lab_pin.sym} 140 -70 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 20 -100 140 -100 {lab=VSS}
C {lab_pin.sym} 140 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MCKN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 70 140 70 {lab=VDD}
C {lab_pin.sym} 140 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
N -20 100 -60 100 {lab=D}
C {lab_pin.sym} -60 100 0 0 {name=l10 sig_type=std_logic lab=D}
N 20 130 140 130 {lab=DN}
C {lab_pin.sym} 140 130 0 1 {name=l11 sig_type=std_logic lab=DN}
N 20 100 140 100 {lab=VDD}
C {lab_pin.sym} 140 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MI1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 270 140 270 {lab=DN}
C {lab_pin.sym} 140 270 0 1 {name=l13 sig_type=std_logic lab=DN}
N -20 300 -60 300 {lab=D}
C {lab_pin.sym} -60 300 0 0 {name=l14 sig_type=std_logic lab=D}
N 20 330 140 330 {lab=VSS}
C {lab_pin.sym} 140 330 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 20 300 140 300 {lab=VSS}
C {lab_pin.sym} 140 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MI1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 470 140 470 {lab=VDD}
C {lab_pin.sym} 140 470 0 1 {name=l17 sig_type=std_logic lab=VDD}
N -20 500 -60 500 {lab=DB}
C {lab_pin.sym} -60 500 0 0 {name=l18 sig_type=std_logic lab=DB}
N 20 530 140 530 {lab=DP}
C {lab_pin.sym} 140 530 0 1 {name=l19 sig_type=std_logic lab=DP}
N 20 500 140 500 {lab=VDD}
C {lab_pin.sym} 140 500 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MI2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 670 140 670 {lab=DP}
C {lab_pin.sym} 140 670 0 1 {name=l21 sig_type=std_logic lab=DP}
N -20 700 -60 700 {lab=DB}
C {lab_pin.sym} -60 700 0 0 {name=l22 sig_type=std_logic lab=DB}
N 20 730 140 730 {lab=VSS}
C {lab_pin.sym} 140 730 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 20 700 140 700 {lab=VSS}
C {lab_pin.sym} 140 700 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MI2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1120 -330 1240 -330 {lab=DP}
C {lab_pin.sym} 1240 -330 0 1 {name=l25 sig_type=std_logic lab=DP}
N 1080 -300 1040 -300 {lab=CLK}
C {lab_pin.sym} 1040 -300 0 0 {name=l26 sig_type=std_logic lab=CLK}
N 1120 -270 1240 -270 {lab=X}
C {lab_pin.sym} 1240 -270 0 1 {name=l27 sig_type=std_logic lab=X}
N 1120 -300 1240 -300 {lab=VDD}
C {lab_pin.sym} 1240 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MTXP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1120 -130 1240 -130 {lab=X}
C {lab_pin.sym} 1240 -130 0 1 {name=l29 sig_type=std_logic lab=X}
N 1080 -100 1040 -100 {lab=CLKB}
C {lab_pin.sym} 1040 -100 0 0 {name=l30 sig_type=std_logic lab=CLKB}
N 1120 -70 1240 -70 {lab=DP}
C {lab_pin.sym} 1240 -70 0 1 {name=l31 sig_type=std_logic lab=DP}
N 1120 -100 1240 -100 {lab=VSS}
C {lab_pin.sym} 1240 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MTXN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1120 70 1240 70 {lab=DN}
C {lab_pin.sym} 1240 70 0 1 {name=l33 sig_type=std_logic lab=DN}
N 1080 100 1040 100 {lab=CLK}
C {lab_pin.sym} 1040 100 0 0 {name=l34 sig_type=std_logic lab=CLK}
N 1120 130 1240 130 {lab=Y}
C {lab_pin.sym} 1240 130 0 1 {name=l35 sig_type=std_logic lab=Y}
N 1120 100 1240 100 {lab=VDD}
C {lab_pin.sym} 1240 100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MTYP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1120 270 1240 270 {lab=Y}
C {lab_pin.sym} 1240 270 0 1 {name=l37 sig_type=std_logic lab=Y}
N 1080 300 1040 300 {lab=CLKB}
C {lab_pin.sym} 1040 300 0 0 {name=l38 sig_type=std_logic lab=CLKB}
N 1120 330 1240 330 {lab=DN}
C {lab_pin.sym} 1240 330 0 1 {name=l39 sig_type=std_logic lab=DN}
N 1120 300 1240 300 {lab=VSS}
C {lab_pin.sym} 1240 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MTYN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1120 470 1240 470 {lab=VDD}
C {lab_pin.sym} 1240 470 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1080 500 1040 500 {lab=Y}
C {lab_pin.sym} 1040 500 0 0 {name=l42 sig_type=std_logic lab=Y}
N 1120 530 1240 530 {lab=X}
C {lab_pin.sym} 1240 530 0 1 {name=l43 sig_type=std_logic lab=X}
N 1120 500 1240 500 {lab=VDD}
C {lab_pin.sym} 1240 500 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MKXP
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1120 670 1240 670 {lab=X}
C {lab_pin.sym} 1240 670 0 1 {name=l45 sig_type=std_logic lab=X}
N 1080 700 1040 700 {lab=Y}
C {lab_pin.sym} 1040 700 0 0 {name=l46 sig_type=std_logic lab=Y}
N 1120 730 1240 730 {lab=VSS}
C {lab_pin.sym} 1240 730 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1120 700 1240 700 {lab=VSS}
C {lab_pin.sym} 1240 700 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MKXN
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1120 870 1240 870 {lab=VDD}
C {lab_pin.sym} 1240 870 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1080 900 1040 900 {lab=X}
C {lab_pin.sym} 1040 900 0 0 {name=l50 sig_type=std_logic lab=X}
N 1120 930 1240 930 {lab=Y}
C {lab_pin.sym} 1240 930 0 1 {name=l51 sig_type=std_logic lab=Y}
N 1120 900 1240 900 {lab=VDD}
C {lab_pin.sym} 1240 900 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MKYP
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1120 1070 1240 1070 {lab=Y}
C {lab_pin.sym} 1240 1070 0 1 {name=l53 sig_type=std_logic lab=Y}
N 1080 1100 1040 1100 {lab=X}
C {lab_pin.sym} 1040 1100 0 0 {name=l54 sig_type=std_logic lab=X}
N 1120 1130 1240 1130 {lab=VSS}
C {lab_pin.sym} 1240 1130 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1120 1100 1240 1100 {lab=VSS}
C {lab_pin.sym} 1240 1100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MKYN
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2220 -330 2340 -330 {lab=VDD}
C {lab_pin.sym} 2340 -330 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 2180 -300 2140 -300 {lab=X}
C {lab_pin.sym} 2140 -300 0 0 {name=l58 sig_type=std_logic lab=X}
N 2220 -270 2340 -270 {lab=P}
C {lab_pin.sym} 2340 -270 0 1 {name=l59 sig_type=std_logic lab=P}
N 2220 -300 2340 -300 {lab=VDD}
C {lab_pin.sym} 2340 -300 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MPP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2220 -130 2340 -130 {lab=P}
C {lab_pin.sym} 2340 -130 0 1 {name=l61 sig_type=std_logic lab=P}
N 2180 -100 2140 -100 {lab=X}
C {lab_pin.sym} 2140 -100 0 0 {name=l62 sig_type=std_logic lab=X}
N 2220 -70 2340 -70 {lab=VSS}
C {lab_pin.sym} 2340 -70 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2220 -100 2340 -100 {lab=VSS}
C {lab_pin.sym} 2340 -100 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -100 0 0 {name=MPN
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2220 70 2340 70 {lab=VDD}
C {lab_pin.sym} 2340 70 0 1 {name=l65 sig_type=std_logic lab=VDD}
N 2180 100 2140 100 {lab=Y}
C {lab_pin.sym} 2140 100 0 0 {name=l66 sig_type=std_logic lab=Y}
N 2220 130 2340 130 {lab=N}
C {lab_pin.sym} 2340 130 0 1 {name=l67 sig_type=std_logic lab=N}
N 2220 100 2340 100 {lab=VDD}
C {lab_pin.sym} 2340 100 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MNP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2220 270 2340 270 {lab=N}
C {lab_pin.sym} 2340 270 0 1 {name=l69 sig_type=std_logic lab=N}
N 2180 300 2140 300 {lab=Y}
C {lab_pin.sym} 2140 300 0 0 {name=l70 sig_type=std_logic lab=Y}
N 2220 330 2340 330 {lab=VSS}
C {lab_pin.sym} 2340 330 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 2220 300 2340 300 {lab=VSS}
C {lab_pin.sym} 2340 300 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MNN
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3320 -330 3440 -330 {lab=VDD}
C {lab_pin.sym} 3440 -330 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 3280 -300 3240 -300 {lab=P}
C {lab_pin.sym} 3240 -300 0 0 {name=l74 sig_type=std_logic lab=P}
N 3320 -270 3440 -270 {lab=GP}
C {lab_pin.sym} 3440 -270 0 1 {name=l75 sig_type=std_logic lab=GP}
N 3320 -300 3440 -300 {lab=VDD}
C {lab_pin.sym} 3440 -300 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=MOPU
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3320 -130 3440 -130 {lab=GP}
C {lab_pin.sym} 3440 -130 0 1 {name=l77 sig_type=std_logic lab=GP}
N 3280 -100 3240 -100 {lab=N}
C {lab_pin.sym} 3240 -100 0 0 {name=l78 sig_type=std_logic lab=N}
N 3320 -70 3440 -70 {lab=VSS}
C {lab_pin.sym} 3440 -70 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 3320 -100 3440 -100 {lab=VDD}
C {lab_pin.sym} 3440 -100 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -100 0 0 {name=MOPD
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3320 70 3440 70 {lab=VDD}
C {lab_pin.sym} 3440 70 0 1 {name=l81 sig_type=std_logic lab=VDD}
N 3280 100 3240 100 {lab=N}
C {lab_pin.sym} 3240 100 0 0 {name=l82 sig_type=std_logic lab=N}
N 3320 130 3440 130 {lab=GN}
C {lab_pin.sym} 3440 130 0 1 {name=l83 sig_type=std_logic lab=GN}
N 3320 100 3440 100 {lab=VDD}
C {lab_pin.sym} 3440 100 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 100 0 0 {name=MONU
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3320 270 3440 270 {lab=GN}
C {lab_pin.sym} 3440 270 0 1 {name=l85 sig_type=std_logic lab=GN}
N 3280 300 3240 300 {lab=P}
C {lab_pin.sym} 3240 300 0 0 {name=l86 sig_type=std_logic lab=P}
N 3320 330 3440 330 {lab=VSS}
C {lab_pin.sym} 3440 330 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 3320 300 3440 300 {lab=VDD}
C {lab_pin.sym} 3440 300 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 300 0 0 {name=MOND
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 4400 -330 4400 -350 {lab=GP}
C {lab_pin.sym} 4400 -350 0 1 {name=l89 sig_type=std_logic lab=GP}
N 4400 -270 4400 -250 {lab=VSS}
C {lab_pin.sym} 4400 -250 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 -300 0 0 {name=CGP
model=cparasitic
C=6f
spiceprefix=X}
N 4400 -170 4400 -190 {lab=GN}
C {lab_pin.sym} 4400 -190 0 1 {name=l91 sig_type=std_logic lab=GN}
N 4400 -110 4400 -90 {lab=VSS}
C {lab_pin.sym} 4400 -90 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 -140 0 0 {name=CGN
model=cparasitic
C=6f
spiceprefix=X}
N 3320 -500 3440 -500 {lab=GP}
C {lab_pin.sym} 3440 -500 0 1 {name=l93 sig_type=std_logic lab=GP}
N 3280 -530 3240 -530 {lab=VSS}
C {lab_pin.sym} 3240 -530 0 0 {name=l94 sig_type=std_logic lab=VSS}
N 3320 -560 3440 -560 {lab=VDD}
C {lab_pin.sym} 3440 -560 0 1 {name=l95 sig_type=std_logic lab=VDD}
N 3320 -530 3440 -530 {lab=VDD}
C {lab_pin.sym} 3440 -530 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -530 0 0 {name=MOPB
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3720 -500 3840 -500 {lab=GN}
C {lab_pin.sym} 3840 -500 0 1 {name=l97 sig_type=std_logic lab=GN}
N 3680 -530 3640 -530 {lab=VSS}
C {lab_pin.sym} 3640 -530 0 0 {name=l98 sig_type=std_logic lab=VSS}
N 3720 -560 3840 -560 {lab=VDD}
C {lab_pin.sym} 3840 -560 0 1 {name=l99 sig_type=std_logic lab=VDD}
N 3720 -530 3840 -530 {lab=VDD}
C {lab_pin.sym} 3840 -530 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -530 0 0 {name=MONB
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {Bleed of about 70 uA while GP is low. It sets MOPD's current at the
level, and so how fast the falling gate lands: the last 10 mV take
under 1 ns at ss, -40 C, where 50 uA left 15.7 mV.} 3300 -640 0 0 0.25 0.25 {}
T {As MOPB, for GN} 3860 -560 0 0 0.25 0.25 {}
T {Inverter from D to DB for the second inverter alone, the size of
MI1P, so that DP is driven like DN and neither sees the other's load} 260 870 0 0 0.25 0.25 {}
T {Pairs with MI0P} 260 1070 0 0 0.25 0.25 {}
N 20 870 140 870 {lab=VDD}
C {lab_pin.sym} 140 870 0 1 {name=l101 sig_type=std_logic lab=VDD}
N -20 900 -60 900 {lab=D}
C {lab_pin.sym} -60 900 0 0 {name=l102 sig_type=std_logic lab=D}
N 20 930 140 930 {lab=DB}
C {lab_pin.sym} 140 930 0 1 {name=l103 sig_type=std_logic lab=DB}
N 20 900 140 900 {lab=VDD}
C {lab_pin.sym} 140 900 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MI0P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 1070 140 1070 {lab=DB}
C {lab_pin.sym} 140 1070 0 1 {name=l105 sig_type=std_logic lab=DB}
N -20 1100 -60 1100 {lab=D}
C {lab_pin.sym} -60 1100 0 0 {name=l106 sig_type=std_logic lab=D}
N 20 1130 140 1130 {lab=VSS}
C {lab_pin.sym} 140 1130 0 1 {name=l107 sig_type=std_logic lab=VSS}
N 20 1100 140 1100 {lab=VSS}
C {lab_pin.sym} 140 1100 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MI0N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
