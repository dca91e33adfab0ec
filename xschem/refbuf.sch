v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer} -400 -760 0 0 0.5 0.5 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=VFB}
C {opin.sym} -400 -480 0 1 {name=p3 lab=VOUT}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=VSS}
T {Bias and cascode gate} -20 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M9 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VC}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VC}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=AVDD}
T {holds VC one PMOS Vgs under AVDD,
so the cascodes track the mirror} 110 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M8 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=VC}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
T {5 uA for the cascode gate} 110 -212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {10 uA reference diode, 10 um fingers} 110 188 0 0 0.2 0.2 {}
T {Input stage} 580 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M4 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=X}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=AVDD}
T {L 4 um for output resistance} 710 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M3 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 1220 -370 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 lab=AVDD}
T {matched to M4} 1310 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M1C l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=X}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=VC}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=D1}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=VSS}
T {cascode lifts first-stage gain so the
output resistance stays under 2 ohm} 710 -224 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=M2C l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=VC}
C {lab_pin.sym} 1220 -170 0 1 {name=l27 lab=D2}
C {lab_pin.sym} 1220 -200 0 1 {name=l28 lab=VSS}
T {matched to M1C} 1310 -212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M1 l=2u w=384u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=D1}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=VIN}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=VSS}
T {768 um2 holds the pair share of offset
near 0.36 mV, W/L 192 keeps it in weak
inversion, 0.25 mS at 10 uA} 710 -36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M2 l=2u w=384u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=D2}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=VFB}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=VSS}
T {matched to M1} 1310 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M5 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 920 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=VSS}
T {tail 20 uA, saturated down to a 0.35 V
tail node at the slow corner} 1010 176 0 0 0.2 0.2 {}
T {Compensation} 1780 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=RZ w=2e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l41 lab=X}
C {lab_pin.sym} 1800 -270 0 1 {name=l42 lab=Z}
T {3.9 kohm puts the Miller zero near the
crossover, against the pole of M6 on
the VREFB decoupling} 1890 -324 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=CC model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 1 {name=l43 lab=Z}
C {lab_pin.sym} 1800 -70 0 1 {name=l44 lab=VOUT}
T {5.4 pF, 7 to 9 MHz crossover with the
pair, for a low output impedance} 1890 -124 0 0 0.2 0.2 {}
T {Output stage} 2380 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=M6 l=0.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 2380 -400 0 0 {name=l46 lab=X}
C {lab_pin.sym} 2420 -370 0 1 {name=l47 lab=VOUT}
C {lab_pin.sym} 2420 -400 0 1 {name=l48 lab=AVDD}
T {800 um near weak inversion, 2.7 mS at the
standing current and 4.7 mS at full load} 2510 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=M7 l=2u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l49 lab=VOUT}
C {lab_pin.sym} 2380 200 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 2420 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l52 lab=VSS}
T {160 uA standing sink, the most the
budget allows, sets gm of M6 at code 0} 2510 176 0 0 0.2 0.2 {}
T {Wire load} 2380 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 40 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2400 10 0 1 {name=l53 lab=VOUT}
C {lab_pin.sym} 2400 70 0 1 {name=l54 lab=VSS}
T {estimated wire load of VOUT} 2490 28 0 0 0.2 0.2 {}
