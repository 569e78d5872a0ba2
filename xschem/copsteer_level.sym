v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {copsteer_level.sym  driver low level symbol} -80 -110 0 0 0.2 0.2 {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
L 7 -80 -60 -60 -60 {}
L 7 -80 -20 -60 -20 {}
L 7 60 -60 80 -60 {}
L 7 -80 20 -60 20 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VBN dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBC dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=VLO dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {VBN} -55 -65 0 0 0.15 0.15 {}
T {VBC} -55 -25 0 0 0.15 0.15 {}
T {VLO} 25 -65 0 0 0.15 0.15 {}
T {VDD} -55 15 0 0 0.15 0.15 {}
T {VSS} -55 55 0 0 0.15 0.15 {}
