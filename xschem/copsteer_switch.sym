v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
T {copsteer_switch.sym  switch pair symbol} -80 -110 0 0 0.2 0.2 {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {units=@units} -45 20 0 0 0.2 0.2 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
L 7 -80 -60 -60 -60 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 -60 80 -60 {}
L 7 60 -20 80 -20 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=T dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=GN dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=OUTP dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTN dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {T} -55 -65 0 0 0.15 0.15 {}
T {GP} -55 -25 0 0 0.15 0.15 {}
T {GN} -55 15 0 0 0.15 0.15 {}
T {OUTP} 25 -65 0 0 0.15 0.15 {}
T {OUTN} 25 -25 0 0 0.15 0.15 {}
T {VSS} -55 55 0 0 0.15 0.15 {}
