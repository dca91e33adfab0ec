v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -200 -520 0 0 0.5 0.5 {}
C {iopin.sym} -200 -420 0 0 {name=p1 lab=IB_REF}
C {iopin.sym} -200 -390 0 0 {name=p2 lab=IB_OUT}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=AVDD}
C {iopin.sym} -200 -330 0 0 {name=p4 lab=VSS}
T {Core} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=pgate}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=AVDD}
T {PMOS diode, long L so that both branches match over AVDD} 40 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=AVDD}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=ngate}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=AVDD}
T {one unit, same as M3} 340 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vres}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
T {four units of M1 for a beta ratio of 4} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VSS}
T {NMOS diode, long L for mirror matching} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R1 w=1e-6 l=84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l17 lab=vres}
C {lab_pin.sym} 0 190 0 0 {name=l18 lab=VSS}
T {about 21 kohm for 5 uA a branch at typical} 40 200 0 0 0.15 0.15 {}
T {Outputs} 600 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M5 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l19 lab=AVDD}
C {lab_pin.sym} 580 -200 0 0 {name=l20 lab=pgate}
C {lab_pin.sym} 620 -170 0 0 {name=l21 lab=IB_REF}
C {lab_pin.sym} 620 -200 0 0 {name=l22 lab=AVDD}
T {two units, 10 uA into the reference buffer} 640 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M6 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=IB_OUT}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=ngate}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=VSS}
T {two units, 10 uA from the output buffer} 640 -60 0 0 0.15 0.15 {}
T {Start-up} 900 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=M7 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l27 lab=AVDD}
C {lab_pin.sym} 880 -200 0 0 {name=l28 lab=pgate}
C {lab_pin.sym} 920 -170 0 0 {name=l29 lab=sense}
C {lab_pin.sym} 920 -200 0 0 {name=l30 lab=AVDD}
T {one unit, outpulls M8 by 2x at slow once the core runs} 940 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M8 l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l31 lab=sense}
C {lab_pin.sym} 880 0 0 0 {name=l32 lab=sense_b}
C {lab_pin.sym} 920 30 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l34 lab=VSS}
T {weak hold-down, about 1.8 uA at every corner} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 160 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l35 lab=sense}
C {lab_pin.sym} 900 190 0 0 {name=l36 lab=VSS}
T {about 150 fF, holds sense low against coupling while AVDD ramps} 940 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l37 lab=AVDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=sense}
C {lab_pin.sym} 1220 -170 0 0 {name=l39 lab=sense_b}
C {lab_pin.sym} 1220 -200 0 0 {name=l40 lab=AVDD}
T {rated length, static only at the rails} 1240 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M10 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=sense_b}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=sense}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=VSS}
T {rated length, static only at the rails} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M11 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l45 lab=AVDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l46 lab=sense}
C {lab_pin.sym} 1520 -170 0 0 {name=l47 lab=ngate}
C {lab_pin.sym} 1520 -200 0 0 {name=l48 lab=AVDD}
T {injector, long L limits the kick to about 15 uA} 1540 -260 0 0 0.15 0.15 {}
T {Wire loads} 1500 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1500 80 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 50 0 0 {name=l49 lab=pgate}
C {lab_pin.sym} 1500 110 0 0 {name=l50 lab=VSS}
T {gate line to four mirrors} 1540 70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 80 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 50 0 0 {name=l51 lab=ngate}
C {lab_pin.sym} 1700 110 0 0 {name=l52 lab=VSS}
T {gate line to three mirrors} 1740 70 0 0 0.15 0.15 {}
