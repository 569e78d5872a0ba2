v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
copsteer_term.sch  matched rppd output terminations
----------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
T {terminations} -40 -300 0 0 0.35 0.35 {}
T {20u x 1.655u gives 25.00 ohm at typical including both heads (3.5 ohm).
The width carries 4 mA at 0.2 mA/um, well inside the kit limit for rppd.} 160 -190 0 0 0.25 0.25 {}
T {Same geometry as RP, so the two sides match} 160 30 0 0 0.25 0.25 {}
C {iopin.sym} -360 -400 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -360 -360 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -360 -320 0 0 {name=p3 lab=VDDOP}
C {iopin.sym} -360 -280 0 0 {name=p4 lab=VDDON}
C {iopin.sym} -360 -240 0 0 {name=p5 lab=VSS}
N 0 -190 0 -210 {lab=VDDOP}
C {lab_pin.sym} 0 -210 0 1 {name=l1 sig_type=std_logic lab=VDDOP}
N 0 -130 0 -110 {lab=OUTP}
C {lab_pin.sym} 0 -110 0 1 {name=l2 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=RP
w=20u
l=1.655u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 30 0 10 {lab=VDDON}
C {lab_pin.sym} 0 10 0 1 {name=l3 sig_type=std_logic lab=VDDON}
N 0 90 0 110 {lab=OUTN}
C {lab_pin.sym} 0 110 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=RN
w=20u
l=1.655u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
