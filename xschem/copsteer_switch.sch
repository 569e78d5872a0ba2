v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
copsteer_switch.sch  switch pair scaled by cell weight
----------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
T {switch pair} -40 -340 0 0 0.35 0.35 {}
T {One 2.5u/0.5u finger for each unit of the cell, so every cell switches
at the same current density. A unary cell (units=16) gets 40u/0.5u,
which needs VGS 0.55 V at 251 uA (ss, -40 C, 0.56 V on T) against
the 0.58 V budget. L of 0.5u for the lower VTH of a longer channel.} 260 -230 0 0 0.25 0.25 {}
T {Same as MSP, so both outputs see equal loads} 260 -30 0 0 0.25 0.25 {}
T {gate load} 860 -340 0 0 0.35 0.35 {}
T {Dummy gate load, so that every driver sees a 16-unit switch and the
19 cells cross together (the 1-unit cell was 37 ps early at ss, -40 C).
One 0.8u finger for each unit that the switch lacks, plus one so that a
unary cell can be netlisted. Source and drain sit on VSS, not on T, so
the load does not slow the small cells' tails. The gate is then always
inverted, which is why a finger is a third of a switch finger wide.} 1160 -230 0 0 0.25 0.25 {}
T {As MDP, for GN} 1160 -30 0 0 0.25 0.25 {}
T {wire loads} -40 160 0 0 0.35 0.35 {}
T {GP run in Metal2 across the 17 fingers of the cell,
about 3 um a finger, with its poly contacts} 110 260 0 0 0.25 0.25 {}
T {GN run, as for GP} 110 420 0 0 0.25 0.25 {}
T {Share of the cell in the OUTP bus, 3 um of wide metal and
the drain strap a unit. The 255 units give 0.15 pF.} 110 580 0 0 0.25 0.25 {}
T {Share of the cell in the OUTN bus, as for OUTP} 110 740 0 0 0.25 0.25 {}
C {iopin.sym} -360 -400 0 0 {name=p1 lab=T}
C {ipin.sym} -360 -360 0 0 {name=p2 lab=GP}
C {ipin.sym} -360 -320 0 0 {name=p3 lab=GN}
C {iopin.sym} -360 -280 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -360 -240 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -360 -200 0 0 {name=p6 lab=VSS}
N 20 -230 140 -230 {lab=OUTP}
C {lab_pin.sym} 140 -230 0 1 {name=l1 sig_type=std_logic lab=OUTP}
N -20 -200 -60 -200 {lab=GP}
C {lab_pin.sym} -60 -200 0 0 {name=l2 sig_type=std_logic lab=GP}
N 20 -170 140 -170 {lab=T}
C {lab_pin.sym} 140 -170 0 1 {name=l3 sig_type=std_logic lab=T}
N 20 -200 140 -200 {lab=VSS}
C {lab_pin.sym} 140 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MSP
l=0.5u
w='units*2.5u'
ng='units'
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -30 140 -30 {lab=OUTN}
C {lab_pin.sym} 140 -30 0 1 {name=l5 sig_type=std_logic lab=OUTN}
N -20 0 -60 0 {lab=GN}
C {lab_pin.sym} -60 0 0 0 {name=l6 sig_type=std_logic lab=GN}
N 20 30 140 30 {lab=T}
C {lab_pin.sym} 140 30 0 1 {name=l7 sig_type=std_logic lab=T}
N 20 0 140 0 {lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSN
l=0.5u
w='units*2.5u'
ng='units'
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 0 260 0 240 {lab=GP}
C {lab_pin.sym} 0 240 0 1 {name=l9 sig_type=std_logic lab=GP}
N 0 320 0 340 {lab=VSS}
C {lab_pin.sym} 0 340 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 290 0 0 {name=CGP
model=cparasitic
C='17*0.5f'
spiceprefix=X}
N 0 420 0 400 {lab=GN}
C {lab_pin.sym} 0 400 0 1 {name=l11 sig_type=std_logic lab=GN}
N 0 480 0 500 {lab=VSS}
C {lab_pin.sym} 0 500 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=CGN
model=cparasitic
C='17*0.5f'
spiceprefix=X}
N 0 580 0 560 {lab=OUTP}
C {lab_pin.sym} 0 560 0 1 {name=l13 sig_type=std_logic lab=OUTP}
N 0 640 0 660 {lab=VSS}
C {lab_pin.sym} 0 660 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 610 0 0 {name=COP
model=cparasitic
C='units*0.6f'
spiceprefix=X}
N 0 740 0 720 {lab=OUTN}
C {lab_pin.sym} 0 720 0 1 {name=l15 sig_type=std_logic lab=OUTN}
N 0 800 0 820 {lab=VSS}
C {lab_pin.sym} 0 820 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 770 0 0 {name=CON
model=cparasitic
C='units*0.6f'
spiceprefix=X}
N 920 -230 1040 -230 {lab=VSS}
C {lab_pin.sym} 1040 -230 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 880 -200 840 -200 {lab=GP}
C {lab_pin.sym} 840 -200 0 0 {name=l18 sig_type=std_logic lab=GP}
N 920 -170 1040 -170 {lab=VSS}
C {lab_pin.sym} 1040 -170 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 920 -200 1040 -200 {lab=VSS}
C {lab_pin.sym} 1040 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MDP
l=0.5u
w='(17-units)*0.8u'
ng='17-units'
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 920 -30 1040 -30 {lab=VSS}
C {lab_pin.sym} 1040 -30 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 880 0 840 0 {lab=GN}
C {lab_pin.sym} 840 0 0 0 {name=l22 sig_type=std_logic lab=GN}
N 920 30 1040 30 {lab=VSS}
C {lab_pin.sym} 1040 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 920 0 1040 0 {lab=VSS}
C {lab_pin.sym} 1040 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MDN
l=0.5u
w='(17-units)*0.8u'
ng='17-units'
m=1
model=sg13_lv_nmos
spiceprefix=X}
