v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=GATE_UP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=GATE_UP_B}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=GATE_DOWN}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=LEG}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VREFB}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
T {Unit switch} -400 -420 0 0 0.5 0.5 {}
T {One eighth of a thermometer leg's switch. Lower bits use fewer units, and dummy units with LEG and VREFB on VSS keep every driver's load equal.} -400 -370 0 0 0.25 0.25 {}
T {Pull-down} -60 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MDN l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=LEG}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=GATE_DOWN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {eight in parallel give 39 ohm at typical} 90 -20 0 0 0.2 0.2 {}
T {Pull-up transmission gate} 540 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MUN l=0.6u w=11u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=LEG}
C {lab_pin.sym} 580 0 2 0 {name=l6 sig_type=std_logic lab=GATE_UP}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=VREFB}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {wider than the pull-down, its gate sees only AVDD - VREFB, so the pull-up tracks the pull-down over corners} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MUP l=0.5u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=VREFB}
C {lab_pin.sym} 1180 0 2 0 {name=l10 sig_type=std_logic lab=GATE_UP_B}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=LEG}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VREFB}
T {well on VREFB, small because its gain does not follow AVDD} 1290 -20 0 0 0.2 0.2 {}
