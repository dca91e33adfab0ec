v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IN dir=in}
L 4 -100 -80 -80 -80 {}
T {IN} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=DVOK dir=in}
L 4 -100 -40 -80 -40 {}
T {DVOK} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=GATE_UP dir=out}
L 4 80 -80 100 -80 {}
T {GATE_UP} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=GATE_UP_B dir=out}
L 4 80 -40 100 -40 {}
T {GATE_UP_B} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=GATE_DOWN dir=out}
L 4 80 0 100 0 {}
T {GATE_DOWN} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=AVDD dir=inout}
L 4 -100 40 -80 40 {}
T {AVDD} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=DVDD dir=inout}
L 4 -100 80 -80 80 {}
T {DVDD} -75 74 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
L 4 80 80 100 80 {}
T {VSS} 75 74 0 1 0.2 0.2 {}
