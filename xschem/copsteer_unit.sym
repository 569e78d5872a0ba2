v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 0 -60 0 -40 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=OUT dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VBN dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=VBC dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {OUT} 5 -37.5 0 0 0.15 0.15 {}
T {VBN} -37.5 -17.5 0 0 0.15 0.15 {}
T {VBC} -37.5 2.5 0 0 0.15 0.15 {}
T {VSS} 5 25 0 0 0.15 0.15 {}
T {@symname} -35 -62.5 0 0 0.15 0.15 {}
T {@name} 45 -20 0 0 0.2 0.2 {}
