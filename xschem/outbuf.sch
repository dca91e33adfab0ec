v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -400 -760 0 0 0.5 0.5 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -480 0 1 {name=p3 lab=OUT}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=VSS}
T {Bias and cascode gate} -20 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MB l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=AVDD}
T {10 uA reference diode, 5 um fingers,
L 2 um for mirror output resistance} 110 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M8 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VB}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=AVDD}
T {5 uA into the cascode bias diode} 110 -212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M9 l=1u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=VB}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=VB}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {small W/L sets VB so M4 and M4C share
the headroom under the M6 gate at
every corner} 110 164 0 0 0.2 0.2 {}
T {Input stage} 580 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=M5 l=2u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 920 -370 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 920 -400 0 1 {name=l16 lab=AVDD}
T {tail 20 uA, sets slew with CC
near 4 V/us} 1010 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=X}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=AVDD}
T {gm/Id near 7 for 2 MHz with CC,
160 um2 for offset, well on AVDD keeps
it saturated at 0.15 V in} 710 -236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 1180 -200 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 1220 -170 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 1220 -200 0 1 {name=l24 lab=AVDD}
T {matched to M1} 1310 -212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4C l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=VB}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=X1}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
T {wide so its Vgs leaves room under
the weak-inversion M6 gate} 710 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M3C l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=VB}
C {lab_pin.sym} 1220 30 0 1 {name=l31 lab=Y1}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=VSS}
T {matched to M4C} 1310 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M4 l=8u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=X1}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=VSS}
T {640 um2 keeps the mirror share of
offset near 0.6 mV} 710 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M3 l=8u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=Y1}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=Y}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=VSS}
T {matched to M4} 1310 188 0 0 0.2 0.2 {}
T {Compensation} 1780 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=RZ w=2e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l41 lab=X}
C {lab_pin.sym} 1800 -270 0 1 {name=l42 lab=Z}
T {1.8 kohm puts the Miller zero in the
left half plane} 1890 -324 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=CC model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 1 {name=l43 lab=Z}
C {lab_pin.sym} 1800 -70 0 1 {name=l44 lab=OUT}
T {4.4 pF, 2 MHz unity gain with M1} 1890 -112 0 0 0.2 0.2 {}
T {Output stage} 2380 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=M7 l=2u w=160u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 2380 -400 0 0 {name=l46 lab=PULLUP_GATE}
C {lab_pin.sym} 2420 -370 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 2420 -400 0 1 {name=l48 lab=AVDD}
T {80 uA, rising slew into 10 pF
and the second pole} 2510 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=M6 l=1u w=600u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 2380 200 0 0 {name=l50 lab=X}
C {lab_pin.sym} 2420 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l52 lab=VSS}
T {600 um keeps it in weak inversion at
80 uA for gain at 0.15 V out} 2510 176 0 0 0.2 0.2 {}
T {Wire load} 2380 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 40 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2400 10 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 2400 70 0 1 {name=l54 lab=VSS}
T {estimated wire load of OUT} 2490 28 0 0 0.2 0.2 {}
T {Pull-up gate filter} 2980 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3000 -400 0 0 {name=RF w=0.5e-6 l=170e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -430 0 1 {name=l55 lab=IBIAS}
C {lab_pin.sym} 3000 -370 0 1 {name=l56 lab=PULLUP_GATE}
T {about 500 kohm with CF holds M7 off for about
1 us after the bias starts, so the first stage
and VB are up before M7 charges the load} 3090 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -200 0 0 {name=CF model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -230 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 3000 -170 0 1 {name=l58 lab=PULLUP_GATE}
T {2 pF to AVDD, not VSS, so the M7 gate
follows AVDD up and M7 stays off while it ramps} 3090 -212 0 0 0.2 0.2 {}
T {Power-up hold} 3580 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -400 0 0 {name=MC l=0.6u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 1 {name=l59 lab=OUT}
C {lab_pin.sym} 3580 -400 0 0 {name=l60 lab=HOLD}
C {lab_pin.sym} 3620 -370 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 3620 -400 0 1 {name=l62 lab=VSS}
T {takes the charge that CC brings onto OUT
while X comes up, with its gate at only
0.9 V of AVDD} 3710 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -200 0 0 {name=MH l=1u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l63 lab=HOLD}
C {lab_pin.sym} 3580 -200 0 0 {name=l64 lab=VB}
C {lab_pin.sym} 3620 -170 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 3620 -200 0 1 {name=l66 lab=VSS}
T {copy of M9, about 5 uA, drops HOLD within
about 0.7 us of VB, before MX lets X go} 3710 -212 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=CH model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l67 lab=AVDD}
C {lab_pin.sym} 3600 30 0 1 {name=l68 lab=HOLD}
T {about 1 pF to AVDD, so HOLD follows AVDD
up while VB is low} 3690 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -400 0 0 {name=MK l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -430 0 1 {name=l69 lab=AVDD}
C {lab_pin.sym} 4180 -400 0 0 {name=l70 lab=IBIAS}
C {lab_pin.sym} 4220 -370 0 1 {name=l71 lab=RELEASE}
C {lab_pin.sym} 4220 -400 0 1 {name=l72 lab=AVDD}
T {about 0.5 uA from the bias mirror lifts
RELEASE about 1.5 us after the bias starts} 4310 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 -200 0 0 {name=CK model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -230 0 1 {name=l73 lab=RELEASE}
C {lab_pin.sym} 4200 -170 0 1 {name=l74 lab=VSS}
T {about 0.5 pF to VSS, so RELEASE stays low
and MX on until the bias starts} 4290 -212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MX l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l75 lab=AVDD}
C {lab_pin.sym} 4180 0 0 0 {name=l76 lab=RELEASE}
C {lab_pin.sym} 4220 30 0 1 {name=l77 lab=X}
C {lab_pin.sym} 4220 0 0 1 {name=l78 lab=AVDD}
T {outdrives the first stage's pull-down, so
X sits high and M6 holds OUT until RELEASE
is up, and X never climbs through CC later} 4310 -24 0 0 0.2 0.2 {}
