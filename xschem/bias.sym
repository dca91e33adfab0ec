v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 97.5 -22.5 102.5 -17.5 {name=IB_REF dir=inout sim_pinnumber=1}
B 5 97.5 17.5 102.5 22.5 {name=IB_OUT dir=inout sim_pinnumber=2}
B 5 -2.5 -82.5 2.5 -77.5 {name=AVDD dir=inout sim_pinnumber=3}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=4}
T {IB_REF} 75 -25 0 1 0.2 0.2 {}
T {IB_OUT} 75 15 0 1 0.2 0.2 {}
T {AVDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 35 0 0 0.2 0.2 {}
T {@symname} -75 -15 0 0 0.25 0.25 {}
T {@name} -75 -55 0 0 0.2 0.2 {}
