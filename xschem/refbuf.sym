v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 4 -60 -80 -60 80 80 0 -60 -80 {}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 20 -80 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VIN dir=in}
L 4 -100 -60 -60 -60 {}
T {VIN} -55 -68 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VFB dir=in}
L 4 -100 -20 -60 -20 {}
T {VFB} -55 -28 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VOUT dir=out}
L 4 80 0 120 0 {}
T {VOUT} 85 -15 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=inout}
L 4 -100 20 -60 20 {}
T {IBIAS} -55 12 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
L 4 0 -100 0 -46 {}
T {AVDD} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 46 0 100 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
