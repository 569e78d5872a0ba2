v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
copsteer_bias.sch
Wide-swing cascode range mirror, IREF to VBN and VBC
------------------------------------------------------------} 0 -1100 0 0 0.3 0.3 {}
C {iopin.sym} 40 -960 0 1 {name=p1 lab=IREF}
C {ipin.sym} 40 -930 0 0 {name=p2 lab=RANGE}
C {opin.sym} 40 -900 0 1 {name=p3 lab=VBN}
C {opin.sym} 40 -870 0 1 {name=p4 lab=VBC}
C {iopin.sym} 40 -840 0 1 {name=p5 lab=VDD}
C {iopin.sym} 40 -810 0 1 {name=p6 lab=VSS}
T {Reference} 280 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -620 0 0 {name=Mswr
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 -650 320 -670 {lab=IREF}
C {lab_pin.sym} 320 -670 0 1 {name=l_Mswr_IREF_320_-670 lab=IREF}
N 320 -590 320 -570 {lab=DRA}
C {lab_pin.sym} 320 -570 0 1 {name=l_Mswr_DRA_320_-570 lab=DRA}
N 280 -620 250 -620 {lab=VDD}
C {lab_pin.sym} 250 -620 0 0 {name=l_Mswr_VDD_250_-620 lab=VDD}
N 320 -620 350 -620 {lab=VSS}
C {lab_pin.sym} 350 -620 0 1 {name=l_Mswr_VSS_350_-620 lab=VSS}
T {Replica switch} 410 -665 0 0 0.25 0.25 {}
T {Gate at VDD like an on steering switch, 51/8 of a unit slice
(2.5u x 0.5u each), so DRA sits near the tails at the slow
corner and the reference cascode sees their VDS there.} 410 -642 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -440 0 0 {name=McasA
l=0.5u
w=51u
ng=51
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 -470 320 -490 {lab=DRA}
C {lab_pin.sym} 320 -490 0 1 {name=l_McasA_DRA_320_-490 lab=DRA}
N 320 -410 320 -390 {lab=MIDA}
C {lab_pin.sym} 320 -390 0 1 {name=l_McasA_MIDA_320_-390 lab=MIDA}
N 280 -440 250 -440 {lab=VBC}
C {lab_pin.sym} 250 -440 0 0 {name=l_McasA_VBC_250_-440 lab=VBC}
N 320 -440 350 -440 {lab=VSS}
C {lab_pin.sym} 350 -440 0 1 {name=l_McasA_VSS_350_-440 lab=VSS}
T {Reference cascode, half A} 410 -485 0 0 0.25 0.25 {}
T {51 cascode fingers at the unit density, so MIDA equals the
units' MID. Its gate is its drain through Rx, so it keeps
VGS - VDSsat (at least 0.1 V) at every corner.} 410 -462 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -260 0 0 {name=MsrcA
l=2u
w=30.6u
ng=51
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 -290 320 -310 {lab=MIDA}
C {lab_pin.sym} 320 -310 0 1 {name=l_MsrcA_MIDA_320_-310 lab=MIDA}
N 320 -230 320 -210 {lab=VSS}
C {lab_pin.sym} 320 -210 0 1 {name=l_MsrcA_VSS_320_-210 lab=VSS}
N 280 -260 250 -260 {lab=VBN}
C {lab_pin.sym} 250 -260 0 0 {name=l_MsrcA_VBN_250_-260 lab=VBN}
N 320 -260 350 -260 {lab=VSS}
C {lab_pin.sym} 350 -260 0 1 {name=l_MsrcA_VSS_350_-260 lab=VSS}
T {Reference source, half A} 410 -305 0 0 0.25 0.25 {}
T {51 source fingers against 8 in a unit, so the 255 units
carry exactly 40 x IREF.} 410 -282 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=Mrange
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 -110 320 -130 {lab=IREF}
C {lab_pin.sym} 320 -130 0 1 {name=l_Mrange_IREF_320_-130 lab=IREF}
N 320 -50 320 -30 {lab=DRB}
C {lab_pin.sym} 320 -30 0 1 {name=l_Mrange_DRB_320_-30 lab=DRB}
N 280 -80 250 -80 {lab=RANGE_N}
C {lab_pin.sym} 250 -80 0 0 {name=l_Mrange_RANGE_N_250_-80 lab=RANGE_N}
N 320 -80 350 -80 {lab=VSS}
C {lab_pin.sym} 350 -80 0 1 {name=l_Mrange_VSS_350_-80 lab=VSS}
T {Range switch} 410 -125 0 0 0.25 0.25 {}
T {On for RANGE low, which adds half B and halves the density.
Sized as Mswr, so half B sees the same drain voltage. The
drop lands on cascode B, never on a source.} 410 -102 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=McasB
l=0.5u
w=51u
ng=51
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 70 320 50 {lab=DRB}
C {lab_pin.sym} 320 50 0 1 {name=l_McasB_DRB_320_50 lab=DRB}
N 320 130 320 150 {lab=MIDB}
C {lab_pin.sym} 320 150 0 1 {name=l_McasB_MIDB_320_150 lab=MIDB}
N 280 100 250 100 {lab=VBC}
C {lab_pin.sym} 250 100 0 0 {name=l_McasB_VBC_250_100 lab=VBC}
N 320 100 350 100 {lab=VSS}
C {lab_pin.sym} 350 100 0 1 {name=l_McasB_VSS_350_100 lab=VSS}
T {Reference cascode, half B} 410 55 0 0 0.25 0.25 {}
T {Copy of half A, idle while RANGE is high.} 410 78 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=MsrcB
l=2u
w=30.6u
ng=51
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 250 320 230 {lab=MIDB}
C {lab_pin.sym} 320 230 0 1 {name=l_MsrcB_MIDB_320_230 lab=MIDB}
N 320 310 320 330 {lab=VSS}
C {lab_pin.sym} 320 330 0 1 {name=l_MsrcB_VSS_320_330 lab=VSS}
N 280 280 250 280 {lab=VBN}
C {lab_pin.sym} 250 280 0 0 {name=l_MsrcB_VBN_250_280 lab=VBN}
N 320 280 350 280 {lab=VSS}
C {lab_pin.sym} 350 280 0 1 {name=l_MsrcB_VSS_350_280 lab=VSS}
T {Reference source, half B} 410 235 0 0 0.25 0.25 {}
T {Copy of half A.} 410 258 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 300 460 0 0 {name=Rx
w=0.5u
l=2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 300 430 300 410 {lab=IREF}
C {lab_pin.sym} 300 410 0 1 {name=l_Rx_IREF_300_410 lab=IREF}
N 300 490 300 510 {lab=VBC}
C {lab_pin.sym} 300 510 0 1 {name=l_Rx_VBC_300_510 lab=VBC}
T {Diode link} 410 415 0 0 0.25 0.25 {}
T {About 1.5 kohm. Carries no current, so VBC equals the
cascode drains at DC. Keeps IREF and VBC apart as ports and
the 1 pF of the IREF pin off the VBC line.} 410 438 0 0 0.18 0.18 {}
T {Range} 1180 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -620 0 0 {name=Minvp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -650 1220 -670 {lab=VDD}
C {lab_pin.sym} 1220 -670 0 1 {name=l_Minvp_VDD_1220_-670 lab=VDD}
N 1220 -590 1220 -570 {lab=RANGE_N}
C {lab_pin.sym} 1220 -570 0 1 {name=l_Minvp_RANGE_N_1220_-570 lab=RANGE_N}
N 1180 -620 1150 -620 {lab=RANGE}
C {lab_pin.sym} 1150 -620 0 0 {name=l_Minvp_RANGE_1150_-620 lab=RANGE}
N 1220 -620 1250 -620 {lab=VDD}
C {lab_pin.sym} 1250 -620 0 1 {name=l_Minvp_VDD_1250_-620 lab=VDD}
T {RANGE inverter} 1310 -665 0 0 0.25 0.25 {}
T {Minimum size, static.} 1310 -642 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -440 0 0 {name=Minvn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -470 1220 -490 {lab=RANGE_N}
C {lab_pin.sym} 1220 -490 0 1 {name=l_Minvn_RANGE_N_1220_-490 lab=RANGE_N}
N 1220 -410 1220 -390 {lab=VSS}
C {lab_pin.sym} 1220 -390 0 1 {name=l_Minvn_VSS_1220_-390 lab=VSS}
N 1180 -440 1150 -440 {lab=RANGE}
C {lab_pin.sym} 1150 -440 0 0 {name=l_Minvn_RANGE_1150_-440 lab=RANGE}
N 1220 -440 1250 -440 {lab=VSS}
C {lab_pin.sym} 1250 -440 0 1 {name=l_Minvn_VSS_1250_-440 lab=VSS}
T {RANGE inverter} 1310 -485 0 0 0.25 0.25 {}
T {Minimum size, static.} 1310 -462 0 0 0.18 0.18 {}
T {MID amplifier} 2080 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -620 0 0 {name=Mb
l=0.5u
w=20u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -650 2120 -670 {lab=PBIAS}
C {lab_pin.sym} 2120 -670 0 1 {name=l_Mb_PBIAS_2120_-670 lab=PBIAS}
N 2120 -590 2120 -570 {lab=RB}
C {lab_pin.sym} 2120 -570 0 1 {name=l_Mb_RB_2120_-570 lab=RB}
N 2080 -620 2050 -620 {lab=VBC}
C {lab_pin.sym} 2050 -620 0 0 {name=l_Mb_VBC_2050_-620 lab=VBC}
N 2120 -620 2150 -620 {lab=VSS}
C {lab_pin.sym} 2150 -620 0 1 {name=l_Mb_VSS_2150_-620 lab=VSS}
T {Amplifier bias} 2210 -665 0 0 0.25 0.25 {}
T {Cascode fingers at half the unit density, so RB sits near
MID and about 20 uA flows. Taken from VBC, which IREF
charges at power-up, so the amplifier starts without VBN.} 2210 -642 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -440 0 0 {name=Mrb
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -470 2120 -490 {lab=RB}
C {lab_pin.sym} 2120 -490 0 1 {name=l_Mrb_RB_2120_-490 lab=RB}
N 2120 -410 2120 -390 {lab=VSS}
C {lab_pin.sym} 2120 -390 0 1 {name=l_Mrb_VSS_2120_-390 lab=VSS}
N 2080 -440 2050 -440 {lab=VDD}
C {lab_pin.sym} 2050 -440 0 0 {name=l_Mrb_VDD_2050_-440 lab=VDD}
N 2120 -440 2150 -440 {lab=VSS}
C {lab_pin.sym} 2150 -440 0 1 {name=l_Mrb_VSS_2150_-440 lab=VSS}
T {Bias degeneration} 2210 -485 0 0 0.25 0.25 {}
T {Triode, about 15 kohm. A MOS rather than rppd, because its
resistance falls at the cold corner where RB falls, which
holds the tail within 10% over the corners.} 2210 -462 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -260 0 0 {name=Mpb
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -290 2120 -310 {lab=VDD}
C {lab_pin.sym} 2120 -310 0 1 {name=l_Mpb_VDD_2120_-310 lab=VDD}
N 2120 -230 2120 -210 {lab=PBIAS}
C {lab_pin.sym} 2120 -210 0 1 {name=l_Mpb_PBIAS_2120_-210 lab=PBIAS}
N 2080 -260 2050 -260 {lab=PBIAS}
C {lab_pin.sym} 2050 -260 0 0 {name=l_Mpb_PBIAS_2050_-260 lab=PBIAS}
N 2120 -260 2150 -260 {lab=VDD}
C {lab_pin.sym} 2150 -260 0 1 {name=l_Mpb_VDD_2150_-260 lab=VDD}
T {PMOS mirror} 2210 -305 0 0 0.25 0.25 {}
T {Input of the tail mirror.} 2210 -282 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -80 0 0 {name=Mtail
l=0.5u
w=14.4u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -110 2120 -130 {lab=VDD}
C {lab_pin.sym} 2120 -130 0 1 {name=l_Mtail_VDD_2120_-130 lab=VDD}
N 2120 -50 2120 -30 {lab=TAIL}
C {lab_pin.sym} 2120 -30 0 1 {name=l_Mtail_TAIL_2120_-30 lab=TAIL}
N 2080 -80 2050 -80 {lab=PBIAS}
C {lab_pin.sym} 2050 -80 0 0 {name=l_Mtail_PBIAS_2050_-80 lab=PBIAS}
N 2120 -80 2150 -80 {lab=VDD}
C {lab_pin.sym} 2150 -80 0 1 {name=l_Mtail_VDD_2150_-80 lab=VDD}
T {Tail} 2210 -125 0 0 0.25 0.25 {}
T {3.6 x Mpb, about 84 uA, so Mp2 carries the 67 uA of Md and
Mx and Mp1 about a quarter of that. L = 0.5u keeps it saturated
with 0.24 V at the slow corner.} 2210 -102 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=Mp1
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 70 2120 50 {lab=TAIL}
C {lab_pin.sym} 2120 50 0 1 {name=l_Mp1_TAIL_2120_50 lab=TAIL}
N 2120 130 2120 150 {lab=D1}
C {lab_pin.sym} 2120 150 0 1 {name=l_Mp1_D1_2120_150 lab=D1}
N 2080 100 2050 100 {lab=MIDA}
C {lab_pin.sym} 2050 100 0 0 {name=l_Mp1_MIDA_2050_100 lab=MIDA}
N 2120 100 2150 100 {lab=VDD}
C {lab_pin.sym} 2150 100 0 1 {name=l_Mp1_VDD_2150_100 lab=VDD}
T {Input, MIDA} 2210 55 0 0 0.25 0.25 {}
T {A quarter of Mp2. Wide for a low VSG, so the tail keeps
its headroom with MIDA near 0.3 V.} 2210 78 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 280 0 0 {name=Mp2
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 250 2120 230 {lab=TAIL}
C {lab_pin.sym} 2120 230 0 1 {name=l_Mp2_TAIL_2120_230 lab=TAIL}
N 2120 310 2120 330 {lab=VBN}
C {lab_pin.sym} 2120 330 0 1 {name=l_Mp2_VBN_2120_330 lab=VBN}
N 2080 280 2050 280 {lab=MIDT}
C {lab_pin.sym} 2050 280 0 0 {name=l_Mp2_MIDT_2050_280 lab=MIDT}
N 2120 280 2150 280 {lab=VDD}
C {lab_pin.sym} 2150 280 0 1 {name=l_Mp2_VDD_2150_280 lab=VDD}
T {Input, target} 2210 235 0 0 0.25 0.25 {}
T {Its drain current sets VBN through Md. MIDA high turns
Mp1 down and Mp2 up, which raises VBN.} 2210 258 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 460 0 0 {name=Md1
l=2u
w=4.8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 430 2120 410 {lab=D1}
C {lab_pin.sym} 2120 410 0 1 {name=l_Md1_D1_2120_410 lab=D1}
N 2120 490 2120 510 {lab=VSS}
C {lab_pin.sym} 2120 510 0 1 {name=l_Md1_VSS_2120_510 lab=VSS}
N 2080 460 2050 460 {lab=D1}
C {lab_pin.sym} 2050 460 0 0 {name=l_Md1_D1_2050_460 lab=D1}
N 2120 460 2150 460 {lab=VSS}
C {lab_pin.sym} 2150 460 0 1 {name=l_Md1_VSS_2150_460 lab=VSS}
T {Load of Mp1} 2210 415 0 0 0.25 0.25 {}
T {Matches Mp1's drain voltage to Mp2's.} 2210 438 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=Md
l=2u
w=16.2u
ng=27
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 610 2120 590 {lab=VBN}
C {lab_pin.sym} 2120 590 0 1 {name=l_Md_VBN_2120_590 lab=VBN}
N 2120 670 2120 690 {lab=VSS}
C {lab_pin.sym} 2120 690 0 1 {name=l_Md_VSS_2120_690 lab=VSS}
N 2080 640 2050 640 {lab=VBN}
C {lab_pin.sym} 2050 640 0 0 {name=l_Md_VBN_2050_640 lab=VBN}
N 2120 640 2150 640 {lab=VSS}
C {lab_pin.sym} 2150 640 0 1 {name=l_Md_VSS_2150_640 lab=VSS}
T {VBN load} 2210 595 0 0 0.25 0.25 {}
T {27 source fingers, 54 uA at the 4 mA density. Mp2 gives
about 67 uA, so Mx sinks the rest and can trim both ways.
Its 0.5 mS puts the VBN pole (21 pF of gates) near 4 MHz.} 2210 618 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 820 0 0 {name=MdB
l=2u
w=16.2u
ng=27
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 790 2120 770 {lab=DB}
C {lab_pin.sym} 2120 770 0 1 {name=l_MdB_DB_2120_770 lab=DB}
N 2120 850 2120 870 {lab=VSS}
C {lab_pin.sym} 2120 870 0 1 {name=l_MdB_VSS_2120_870 lab=VSS}
N 2080 820 2050 820 {lab=VBN}
C {lab_pin.sym} 2050 820 0 0 {name=l_MdB_VBN_2050_820 lab=VBN}
N 2120 820 2150 820 {lab=VSS}
C {lab_pin.sym} 2150 820 0 1 {name=l_MdB_VSS_2150_820 lab=VSS}
T {VBN load, range half} 2210 775 0 0 0.25 0.25 {}
T {Copy of Md, switched in with half B, so both carry the
same current at the 2 mA density and Mx's share stays the same.} 2210 798 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=Mds
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 970 2120 950 {lab=VBN}
C {lab_pin.sym} 2120 950 0 1 {name=l_Mds_VBN_2120_950 lab=VBN}
N 2120 1030 2120 1050 {lab=DB}
C {lab_pin.sym} 2120 1050 0 1 {name=l_Mds_DB_2120_1050 lab=DB}
N 2080 1000 2050 1000 {lab=RANGE_N}
C {lab_pin.sym} 2050 1000 0 0 {name=l_Mds_RANGE_N_2050_1000 lab=RANGE_N}
N 2120 1000 2150 1000 {lab=VSS}
C {lab_pin.sym} 2150 1000 0 1 {name=l_Mds_VSS_2150_1000 lab=VSS}
T {Load switch} 2210 955 0 0 0.25 0.25 {}
T {Drop below 5 mV at 27 uA.} 2210 978 0 0 0.18 0.18 {}
T {MID target} 2980 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -620 0 0 {name=Msink
l=2u
w=4.8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 -650 3020 -670 {lab=PMID}
C {lab_pin.sym} 3020 -670 0 1 {name=l_Msink_PMID_3020_-670 lab=PMID}
N 3020 -590 3020 -570 {lab=VSS}
C {lab_pin.sym} 3020 -570 0 1 {name=l_Msink_VSS_3020_-570 lab=VSS}
N 2980 -620 2950 -620 {lab=VBN}
C {lab_pin.sym} 2950 -620 0 0 {name=l_Msink_VBN_2950_-620 lab=VBN}
N 3020 -620 3050 -620 {lab=VSS}
C {lab_pin.sym} 3050 -620 0 1 {name=l_Msink_VSS_3050_-620 lab=VSS}
T {Target current} 3110 -665 0 0 0.25 0.25 {}
T {One unit's worth, so MIDT's current follows the density.} 3110 -642 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -440 0 0 {name=Mpd
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 -470 3020 -490 {lab=VDD}
C {lab_pin.sym} 3020 -490 0 1 {name=l_Mpd_VDD_3020_-490 lab=VDD}
N 3020 -410 3020 -390 {lab=PMID}
C {lab_pin.sym} 3020 -390 0 1 {name=l_Mpd_PMID_3020_-390 lab=PMID}
N 2980 -440 2950 -440 {lab=PMID}
C {lab_pin.sym} 2950 -440 0 0 {name=l_Mpd_PMID_2950_-440 lab=PMID}
N 3020 -440 3050 -440 {lab=VDD}
C {lab_pin.sym} 3050 -440 0 1 {name=l_Mpd_VDD_3050_-440 lab=VDD}
T {PMOS mirror} 3110 -485 0 0 0.25 0.25 {}
T {1:1, L = 2u for a ratio within 2%.} 3110 -462 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -260 0 0 {name=Mpo
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 -290 3020 -310 {lab=VDD}
C {lab_pin.sym} 3020 -310 0 1 {name=l_Mpo_VDD_3020_-310 lab=VDD}
N 3020 -230 3020 -210 {lab=MIDT}
C {lab_pin.sym} 3020 -210 0 1 {name=l_Mpo_MIDT_3020_-210 lab=MIDT}
N 2980 -260 2950 -260 {lab=PMID}
C {lab_pin.sym} 2950 -260 0 0 {name=l_Mpo_PMID_2950_-260 lab=PMID}
N 3020 -260 3050 -260 {lab=VDD}
C {lab_pin.sym} 3050 -260 0 1 {name=l_Mpo_VDD_3050_-260 lab=VDD}
T {PMOS mirror output} 3110 -305 0 0 0.25 0.25 {}
T {Feeds the target chain.} 3110 -282 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3000 -80 0 0 {name=Rm1
w=0.5u
l=12u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 3000 -110 3000 -130 {lab=MIDT}
C {lab_pin.sym} 3000 -130 0 1 {name=l_Rm1_MIDT_3000_-130 lab=MIDT}
N 3000 -50 3000 -30 {lab=RM1}
C {lab_pin.sym} 3000 -30 0 1 {name=l_Rm1_RM1_3000_-30 lab=RM1}
T {Margin, rppd part} 3110 -125 0 0 0.25 0.25 {}
T {About 7 kohm.} 3110 -102 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=Mm1
l=2.4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 70 3020 50 {lab=RM1}
C {lab_pin.sym} 3020 50 0 1 {name=l_Mm1_RM1_3020_50 lab=RM1}
N 3020 130 3020 150 {lab=RM}
C {lab_pin.sym} 3020 150 0 1 {name=l_Mm1_RM_3020_150 lab=RM}
N 2980 100 2950 100 {lab=VDD}
C {lab_pin.sym} 2950 100 0 0 {name=l_Mm1_VDD_2950_100 lab=VDD}
N 3020 100 3050 100 {lab=VSS}
C {lab_pin.sym} 3050 100 0 1 {name=l_Mm1_VSS_3050_100 lab=VSS}
T {Margin, MOS part} 3110 55 0 0 0.25 0.25 {}
T {Triode at VDD, about 5 kohm. Its resistance rises with
temperature where the rppd's falls, so the sum adds about
0.13 V at slow and 0.17 V at fast over Mt.} 3110 78 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3000 280 0 0 {name=Rm2
w=0.5u
l=12u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 3000 250 3000 230 {lab=RM}
C {lab_pin.sym} 3000 230 0 1 {name=l_Rm2_RM_3000_230 lab=RM}
N 3000 310 3000 330 {lab=RM2}
C {lab_pin.sym} 3000 330 0 1 {name=l_Rm2_RM2_3000_330 lab=RM2}
T {Margin, range half} 3110 235 0 0 0.25 0.25 {}
T {Copy of Rm1.} 3110 258 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 460 0 0 {name=Mm2
l=2.4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 430 3020 410 {lab=RM2}
C {lab_pin.sym} 3020 410 0 1 {name=l_Mm2_RM2_3020_410 lab=RM2}
N 3020 490 3020 510 {lab=DT}
C {lab_pin.sym} 3020 510 0 1 {name=l_Mm2_DT_3020_510 lab=DT}
N 2980 460 2950 460 {lab=VDD}
C {lab_pin.sym} 2950 460 0 0 {name=l_Mm2_VDD_2950_460 lab=VDD}
N 3020 460 3050 460 {lab=VSS}
C {lab_pin.sym} 3050 460 0 1 {name=l_Mm2_VSS_3050_460 lab=VSS}
T {Margin, range half} 3110 415 0 0 0.25 0.25 {}
T {Copy of Mm1. Shorted by Mrs for RANGE high, so the
halved current of the 2 mA range sees twice the resistance.} 3110 438 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 640 0 0 {name=Mrs
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 610 3020 590 {lab=RM}
C {lab_pin.sym} 3020 590 0 1 {name=l_Mrs_RM_3020_590 lab=RM}
N 3020 670 3020 690 {lab=DT}
C {lab_pin.sym} 3020 690 0 1 {name=l_Mrs_DT_3020_690 lab=DT}
N 2980 640 2950 640 {lab=RANGE}
C {lab_pin.sym} 2950 640 0 0 {name=l_Mrs_RANGE_2950_640 lab=RANGE}
N 3020 640 3050 640 {lab=VSS}
C {lab_pin.sym} 3050 640 0 1 {name=l_Mrs_VSS_3050_640 lab=VSS}
T {Margin switch} 3110 595 0 0 0.25 0.25 {}
T {Below 1 kohm.} 3110 618 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 820 0 0 {name=Mt
l=2u
w=6.6u
ng=11
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 790 3020 770 {lab=DT}
C {lab_pin.sym} 3020 770 0 1 {name=l_Mt_DT_3020_770 lab=DT}
N 3020 850 3020 870 {lab=VSS}
C {lab_pin.sym} 3020 870 0 1 {name=l_Mt_VSS_3020_870 lab=VSS}
N 2980 820 2950 820 {lab=VBN}
C {lab_pin.sym} 2950 820 0 0 {name=l_Mt_VBN_2950_820 lab=VBN}
N 3020 820 3050 820 {lab=VSS}
C {lab_pin.sym} 3050 820 0 1 {name=l_Mt_VSS_3050_820 lab=VSS}
T {VDSsat follower} 3110 775 0 0 0.25 0.25 {}
T {Source finger at VBN carrying 8/11 of its saturated current,
so it sits in triode at about half the source's VDSsat and
follows it over process, temperature and range.} 3110 798 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=Msa
l=2u
w=1.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 970 3020 950 {lab=SU}
C {lab_pin.sym} 3020 950 0 1 {name=l_Msa_SU_3020_950 lab=SU}
N 3020 1030 3020 1050 {lab=VSS}
C {lab_pin.sym} 3020 1050 0 1 {name=l_Msa_VSS_3020_1050 lab=VSS}
N 2980 1000 2950 1000 {lab=VBN}
C {lab_pin.sym} 2950 1000 0 0 {name=l_Msa_VBN_2950_1000 lab=VBN}
N 3020 1000 3050 1000 {lab=VSS}
C {lab_pin.sym} 3050 1000 0 1 {name=l_Msa_VSS_3050_1000 lab=VSS}
T {Start-up sense} 3110 955 0 0 0.25 0.25 {}
T {Two source fingers, 2 to 4 uA in operation against the
0.4 uA of Msl, so SU is low once VBN carries current.} 3110 978 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1180 0 0 {name=Msl
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 1150 3020 1130 {lab=VDD}
C {lab_pin.sym} 3020 1130 0 1 {name=l_Msl_VDD_3020_1130 lab=VDD}
N 3020 1210 3020 1230 {lab=SU}
C {lab_pin.sym} 3020 1230 0 1 {name=l_Msl_SU_3020_1230 lab=SU}
N 2980 1180 2950 1180 {lab=PBIAS}
C {lab_pin.sym} 2950 1180 0 0 {name=l_Msl_PBIAS_2950_1180 lab=PBIAS}
N 3020 1180 3050 1180 {lab=VDD}
C {lab_pin.sym} 3050 1180 0 1 {name=l_Msl_VDD_3050_1180 lab=VDD}
T {Start-up load} 3110 1135 0 0 0.25 0.25 {}
T {About 1/50 of Mpb. Pulls SU high while VBN is low.} 3110 1158 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1360 0 0 {name=Mpu
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 1330 3020 1310 {lab=MIDT}
C {lab_pin.sym} 3020 1310 0 1 {name=l_Mpu_MIDT_3020_1310 lab=MIDT}
N 3020 1390 3020 1410 {lab=VSS}
C {lab_pin.sym} 3020 1410 0 1 {name=l_Mpu_VSS_3020_1410 lab=VSS}
N 2980 1360 2950 1360 {lab=SU}
C {lab_pin.sym} 2950 1360 0 0 {name=l_Mpu_SU_2950_1360 lab=SU}
N 3020 1360 3050 1360 {lab=VSS}
C {lab_pin.sym} 3050 1360 0 1 {name=l_Mpu_VSS_3050_1360 lab=VSS}
T {Start-up pull-down} 3110 1315 0 0 0.25 0.25 {}
T {Holds MIDT low while SU is high, so the amplifier drives
VBN up from the start of the ramp. Without it MIDT floats
high while Mt is off and the amplifier holds VBN down.} 3110 1338 0 0 0.18 0.18 {}
T {Wire loads} 3880 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3900 -620 0 0 {name=Cvbn
model=cparasitic
C=15f
spiceprefix=X
}
N 3900 -650 3900 -670 {lab=VBN}
C {lab_pin.sym} 3900 -670 0 0 {name=l_Cvbn_top lab=VBN}
N 3900 -590 3900 -570 {lab=VSS}
C {lab_pin.sym} 3900 -570 0 0 {name=l_Cvbn_bot lab=VSS}
T {VBN bus} 3940 -665 0 0 0.25 0.25 {}
T {About 150 um of Metal2 over 118 source fingers,
at 0.1 fF/um.} 3940 -642 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3900 -440 0 0 {name=Cvbc
model=cparasitic
C=12f
spiceprefix=X
}
N 3900 -470 3900 -490 {lab=VBC}
C {lab_pin.sym} 3900 -490 0 0 {name=l_Cvbc_top lab=VBC}
N 3900 -410 3900 -390 {lab=VSS}
C {lab_pin.sym} 3900 -390 0 0 {name=l_Cvbc_bot lab=VSS}
T {VBC bus} 3940 -485 0 0 0.25 0.25 {}
T {About 120 um of Metal2 over 118 cascode fingers,
at 0.1 fF/um.} 3940 -462 0 0 0.18 0.18 {}
T {Decoupling} 3880 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -160 0 0 {name=Mcbc
l=4u
w=600u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3920 -190 3920 -210 {lab=VSS}
C {lab_pin.sym} 3920 -210 0 1 {name=l_Mcbc_d lab=VSS}
N 3920 -130 3920 -110 {lab=VSS}
C {lab_pin.sym} 3920 -110 0 1 {name=l_Mcbc_s lab=VSS}
N 3880 -160 3850 -160 {lab=VBC}
C {lab_pin.sym} 3850 -160 0 0 {name=l_Mcbc_g lab=VBC}
N 3920 -160 3950 -160 {lab=VSS}
C {lab_pin.sym} 3950 -160 0 1 {name=l_Mcbc_b lab=VSS}
T {VBC decoupling and loop compensation} 4010 -205 0 0 0.25 0.25 {}
T {Gate-oxide capacitor, 2400 um2 of gate, about 20 pF in
inversion (VBC 0.6 to 0.8 V). Its gate leakage comes out of
IREF, and 4800 um2 lost 0.3 uA at fast, 0.75% of full scale.
VBC is the dominant pole of the loop through the reference
sources, so this capacitor sets its crossing near 1.2 MHz,
and it takes the tails' kick through the cascodes' gate-drain
capacitance off both lines. Fingers of 10u x 4u keep the
channel's RC well under the 0.3 ns kick.} 4010 -182 0 0 0.18 0.18 {}
T {Regulation trim} 4780 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -620 0 0 {name=Mgt
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4820 -650 4820 -670 {lab=VDD}
C {lab_pin.sym} 4820 -670 0 1 {name=l_Mgt_VDD_4820_-670 lab=VDD}
N 4820 -590 4820 -570 {lab=GT}
C {lab_pin.sym} 4820 -570 0 1 {name=l_Mgt_GT_4820_-570 lab=GT}
N 4780 -620 4750 -620 {lab=PBIAS}
C {lab_pin.sym} 4750 -620 0 0 {name=l_Mgt_PBIAS_4750_-620 lab=PBIAS}
N 4820 -620 4850 -620 {lab=VDD}
C {lab_pin.sym} 4850 -620 0 1 {name=l_Mgt_VDD_4850_-620 lab=VDD}
T {Trim tail} 4910 -665 0 0 0.25 0.25 {}
T {About 3.5 uA from PBIAS, a quarter of Mpb's width at twice
its length. A small tail keeps the trim's handover low without
a larger Cy.} 4910 -642 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -440 0 0 {name=Mga
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4820 -470 4820 -490 {lab=GT}
C {lab_pin.sym} 4820 -490 0 1 {name=l_Mga_GT_4820_-490 lab=GT}
N 4820 -410 4820 -390 {lab=Y}
C {lab_pin.sym} 4820 -390 0 1 {name=l_Mga_Y_4820_-390 lab=Y}
N 4780 -440 4750 -440 {lab=MIDA}
C {lab_pin.sym} 4750 -440 0 0 {name=l_Mga_MIDA_4750_-440 lab=MIDA}
N 4820 -440 4850 -440 {lab=VDD}
C {lab_pin.sym} 4850 -440 0 1 {name=l_Mga_VDD_4850_-440 lab=VDD}
T {Trim input, MIDA} 4910 -485 0 0 0.25 0.25 {}
T {Output side. MIDA high turns it down, so Y falls, Mx sinks
less and VBN rises. L = 2u halves its output conductance.} 4910 -462 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -260 0 0 {name=Mgb
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4820 -290 4820 -310 {lab=GT}
C {lab_pin.sym} 4820 -310 0 1 {name=l_Mgb_GT_4820_-310 lab=GT}
N 4820 -230 4820 -210 {lab=GM}
C {lab_pin.sym} 4820 -210 0 1 {name=l_Mgb_GM_4820_-210 lab=GM}
N 4780 -260 4750 -260 {lab=MIDT}
C {lab_pin.sym} 4750 -260 0 0 {name=l_Mgb_MIDT_4750_-260 lab=MIDT}
N 4820 -260 4850 -260 {lab=VDD}
C {lab_pin.sym} 4850 -260 0 1 {name=l_Mgb_VDD_4850_-260 lab=VDD}
T {Trim input, target} 4910 -305 0 0 0.25 0.25 {}
T {Copy of Mga on the diode side.} 4910 -282 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -80 0 0 {name=Mgn1
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4820 -110 4820 -130 {lab=GM}
C {lab_pin.sym} 4820 -130 0 1 {name=l_Mgn1_GM_4820_-130 lab=GM}
N 4820 -50 4820 -30 {lab=VSS}
C {lab_pin.sym} 4820 -30 0 1 {name=l_Mgn1_VSS_4820_-30 lab=VSS}
N 4780 -80 4750 -80 {lab=GM}
C {lab_pin.sym} 4750 -80 0 0 {name=l_Mgn1_GM_4750_-80 lab=GM}
N 4820 -80 4850 -80 {lab=VSS}
C {lab_pin.sym} 4850 -80 0 1 {name=l_Mgn1_VSS_4850_-80 lab=VSS}
T {Trim mirror} 4910 -125 0 0 0.25 0.25 {}
T {L = 4u, because its output conductance sets the trim's gain.} 4910 -102 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 100 0 0 {name=Mgn2
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4820 70 4820 50 {lab=Y}
C {lab_pin.sym} 4820 50 0 1 {name=l_Mgn2_Y_4820_50 lab=Y}
N 4820 130 4820 150 {lab=VSS}
C {lab_pin.sym} 4820 150 0 1 {name=l_Mgn2_VSS_4820_150 lab=VSS}
N 4780 100 4750 100 {lab=GM}
C {lab_pin.sym} 4750 100 0 0 {name=l_Mgn2_GM_4750_100 lab=GM}
N 4820 100 4850 100 {lab=VSS}
C {lab_pin.sym} 4850 100 0 1 {name=l_Mgn2_VSS_4850_100 lab=VSS}
T {Trim mirror output} 4910 55 0 0 0.25 0.25 {}
T {Copy of Mgn1. Its drain is Y, the high-impedance output.} 4910 78 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 280 0 0 {name=Mx
l=4u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4820 250 4820 230 {lab=VBN}
C {lab_pin.sym} 4820 230 0 1 {name=l_Mx_VBN_4820_230 lab=VBN}
N 4820 310 4820 330 {lab=VSS}
C {lab_pin.sym} 4820 330 0 1 {name=l_Mx_VSS_4820_330 lab=VSS}
N 4780 280 4750 280 {lab=Y}
C {lab_pin.sym} 4750 280 0 0 {name=l_Mx_Y_4750_280 lab=Y}
N 4820 280 4850 280 {lab=VSS}
C {lab_pin.sym} 4850 280 0 1 {name=l_Mx_VSS_4850_280 lab=VSS}
T {Trim sink} 4910 235 0 0 0.25 0.25 {}
T {Eight copies of Mgn1, so with Y at GM it sinks eight times
Mgn1's current. That is about the 11 to 14 uA that Md's missing
fingers leave for it, so Y sits near GM and the mirror adds
almost no offset.} 4910 258 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4800 460 0 0 {name=Cy
model=cap_cmim
w=34u
l=34u
m=1
spiceprefix=X
}
N 4800 430 4800 410 {lab=Y}
C {lab_pin.sym} 4800 410 0 1 {name=l_Cy_Y lab=Y}
N 4800 490 4800 510 {lab=VSS}
C {lab_pin.sym} 4800 510 0 1 {name=l_Cy_VSS lab=VSS}
T {Trim integrator} 4910 415 0 0 0.25 0.25 {}
T {1.7 pF of MIM. With Mga and Mx it sets where the trim hands
over to the fast path, near 1 MHz and well below the VBN
crossing. 2.4 pF gained under 1.5 deg of margin at VBN but let
the range change settle in over 1 us.} 4910 438 0 0 0.18 0.18 {}
