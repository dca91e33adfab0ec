v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=GATE_UP dir=in}
L 4 -100 -60 -80 -60 {}
T {GATE_UP} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GATE_UP_B dir=in}
L 4 -100 -20 -80 -20 {}
T {GATE_UP_B} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=GATE_DOWN dir=in}
L 4 -100 20 -80 20 {}
T {GATE_DOWN} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=LEG dir=inout}
L 4 80 -60 100 -60 {}
T {LEG} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VREFB dir=inout}
L 4 80 -20 100 -20 {}
T {VREFB} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
L 4 80 60 100 60 {}
T {VSS} 75 54 0 1 0.2 0.2 {}
