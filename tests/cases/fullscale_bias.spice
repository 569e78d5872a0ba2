* bias cell for the area test: 2 x (10u x 2u) + 4u x 0.5u + 3u x 1u + 10u x 10u = 145 um2
.subckt copsteer_array T0 VBN VBC VSS
XM1 T0 VBC M VSS sg13_lv_nmos w=100u l=100u ng=1 m=1
.ends
.subckt copsteer_bias IREF RANGE VBN VBC VDD VSS
XMa A VBN VSS VSS sg13_lv_nmos w=10u l=2u ng=5 m=2
XMb B VBC A VSS sg13_lv_nmos w=4u l=500n ng=4 m=1
XR1 A B VSS rppd w=3u l=1u m=1 b=0
XCvbn VBN VSS cparasitic C=15f
XC1 VBC VSS cap_cmim w=10e-6 l=10e-6 m=1
.ends
