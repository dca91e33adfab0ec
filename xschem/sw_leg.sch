v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=DVOK}
C {opin.sym} -400 -520 0 0 {name=p3 lab=GATE_UP}
C {opin.sym} -400 -480 0 0 {name=p4 lab=GATE_UP_B}
C {opin.sym} -400 -440 0 0 {name=p8 lab=GATE_DOWN}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=DVDD}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=VSS}
T {Switch leg driver} -400 -720 0 0 0.5 0.5 {}
T {Level shifter input} -60 -110 0 0 0.35 0.35 {}
T {Latch and preset} -60 290 0 0 0.35 0.35 {}
T {Up request and up gate} -60 690 0 0 0.35 0.35 {}
T {Down request and down gate} -60 1090 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=CASC_L}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {LV input, full drive at DVDD 1.08 V} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=SHIFT_B}
C {lab_pin.sym} 580 0 2 0 {name=l6 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=CASC_L}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {cascode keeps AVDD off the LV drain, narrow to limit its turn-on kick} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=CASC_R}
C {lab_pin.sym} 1180 0 2 0 {name=l10 sig_type=std_logic lab=IN_B}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {LV input, full drive at DVDD 1.08 V} 1290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 1780 0 2 0 {name=l14 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1820 30 0 0 {name=l15 sig_type=std_logic lab=CASC_R}
C {lab_pin.sym} 1820 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {cascode keeps AVDD off the LV drain, narrow to limit its turn-on kick} 1890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2380 0 2 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2420 30 0 0 {name=l19 sig_type=std_logic lab=IN_B}
C {lab_pin.sym} 2420 0 0 0 {name=l20 sig_type=std_logic lab=DVDD}
T {complement of IN at DVDD} 2490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l21 sig_type=std_logic lab=IN_B}
C {lab_pin.sym} 2980 0 2 0 {name=l22 sig_type=std_logic lab=IN}
C {lab_pin.sym} 3020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {complement of IN at DVDD} 3090 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 400 2 0 {name=l26 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 20 430 0 0 {name=l27 sig_type=std_logic lab=SHIFT_B}
C {lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=AVDD}
T {weak load, the cascoded input still wins at ss, -40 C, 3.6 V} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 580 400 2 0 {name=l30 sig_type=std_logic lab=SHIFT_B}
C {lab_pin.sym} 620 430 0 0 {name=l31 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 620 400 0 0 {name=l32 sig_type=std_logic lab=AVDD}
T {weak load, the cascoded input still wins at ss, -40 C, 3.6 V} 690 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l33 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1180 400 2 0 {name=l34 sig_type=std_logic lab=DVOK}
C {lab_pin.sym} 1220 430 0 0 {name=l35 sig_type=std_logic lab=DVOK_B}
C {lab_pin.sym} 1220 400 0 0 {name=l36 sig_type=std_logic lab=AVDD}
T {local DVOK inverter, small} 1290 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=M10 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l37 sig_type=std_logic lab=DVOK_B}
C {lab_pin.sym} 1780 400 2 0 {name=l38 sig_type=std_logic lab=DVOK}
C {lab_pin.sym} 1820 430 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {local DVOK inverter, small} 1890 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=M11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l41 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 2380 400 2 0 {name=l42 sig_type=std_logic lab=DVOK_B}
C {lab_pin.sym} 2420 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {presets SHIFT low while DVOK is low} 2490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l45 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2980 400 2 0 {name=l46 sig_type=std_logic lab=DVOK}
C {lab_pin.sym} 3020 430 0 0 {name=l47 sig_type=std_logic lab=SHIFT_B}
C {lab_pin.sym} 3020 400 0 0 {name=l48 sig_type=std_logic lab=AVDD}
T {presets SHIFT_B high, holds against the input branch} 3090 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 800 2 0 {name=l50 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 20 830 0 0 {name=l51 sig_type=std_logic lab=UP_B}
C {lab_pin.sym} 20 800 0 0 {name=l52 sig_type=std_logic lab=AVDD}
T {NAND of SHIFT and DVOK} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l53 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 580 800 2 0 {name=l54 sig_type=std_logic lab=DVOK}
C {lab_pin.sym} 620 830 0 0 {name=l55 sig_type=std_logic lab=UP_B}
C {lab_pin.sym} 620 800 0 0 {name=l56 sig_type=std_logic lab=AVDD}
T {NAND of SHIFT and DVOK} 690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M15 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l57 sig_type=std_logic lab=UP_B}
C {lab_pin.sym} 1180 800 2 0 {name=l58 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 1220 830 0 0 {name=l59 sig_type=std_logic lab=STACK_A}
C {lab_pin.sym} 1220 800 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {series pair} 1290 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=M16 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l61 sig_type=std_logic lab=STACK_A}
C {lab_pin.sym} 1780 800 2 0 {name=l62 sig_type=std_logic lab=DVOK}
C {lab_pin.sym} 1820 830 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {series pair} 1890 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=M17 l=0.5u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l65 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2380 800 2 0 {name=l66 sig_type=std_logic lab=UP_B}
C {lab_pin.sym} 2420 830 0 0 {name=l67 sig_type=std_logic lab=NOR_MID}
C {lab_pin.sym} 2420 800 0 0 {name=l68 sig_type=std_logic lab=AVDD}
T {NOR pull-up, slow enough to keep the GATE_UP_B kick small} 2490 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 800 0 0 {name=M18 l=0.5u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l69 sig_type=std_logic lab=NOR_MID}
C {lab_pin.sym} 2980 800 2 0 {name=l70 sig_type=std_logic lab=GATE_DOWN}
C {lab_pin.sym} 3020 830 0 0 {name=l71 sig_type=std_logic lab=GATE_UP}
C {lab_pin.sym} 3020 800 0 0 {name=l72 sig_type=std_logic lab=AVDD}
T {late input next to the output} 3090 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 800 0 0 {name=M19 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l73 sig_type=std_logic lab=GATE_UP}
C {lab_pin.sym} 3580 800 2 0 {name=l74 sig_type=std_logic lab=UP_B}
C {lab_pin.sym} 3620 830 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 800 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {weak on purpose, a slow turn-off sends the channel charge to VREFB} 3690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 800 0 0 {name=M20 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 770 0 0 {name=l77 sig_type=std_logic lab=GATE_UP}
C {lab_pin.sym} 4180 800 2 0 {name=l78 sig_type=std_logic lab=GATE_DOWN}
C {lab_pin.sym} 4220 830 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 800 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {holds GATE_UP low while the pull-down is on} 4290 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 800 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 770 0 0 {name=l81 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4780 800 2 0 {name=l82 sig_type=std_logic lab=GATE_UP}
C {lab_pin.sym} 4820 830 0 0 {name=l83 sig_type=std_logic lab=GATE_UP_B}
C {lab_pin.sym} 4820 800 0 0 {name=l84 sig_type=std_logic lab=AVDD}
T {small, its turn-off charge kicks GATE_UP_B above AVDD} 4890 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 800 0 0 {name=M22 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 770 0 0 {name=l85 sig_type=std_logic lab=GATE_UP_B}
C {lab_pin.sym} 5380 800 2 0 {name=l86 sig_type=std_logic lab=GATE_UP}
C {lab_pin.sym} 5420 830 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 800 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {small, its turn-on charge kicks GATE_UP_B above AVDD} 5490 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l89 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 1200 2 0 {name=l90 sig_type=std_logic lab=UP_B}
C {lab_pin.sym} 20 1230 0 0 {name=l91 sig_type=std_logic lab=DOWN_B}
C {lab_pin.sym} 20 1200 0 0 {name=l92 sig_type=std_logic lab=AVDD}
T {turns the pull-down off} 90 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=M24 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l93 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 580 1200 2 0 {name=l94 sig_type=std_logic lab=GATE_UP_B}
C {lab_pin.sym} 620 1230 0 0 {name=l95 sig_type=std_logic lab=DOWN_B}
C {lab_pin.sym} 620 1200 0 0 {name=l96 sig_type=std_logic lab=AVDD}
T {holds DOWN_B against the kick of M25 turning on} 690 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=M25 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l97 sig_type=std_logic lab=DOWN_B}
C {lab_pin.sym} 1180 1200 2 0 {name=l98 sig_type=std_logic lab=UP_B}
C {lab_pin.sym} 1220 1230 0 0 {name=l99 sig_type=std_logic lab=STACK_B}
C {lab_pin.sym} 1220 1200 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {series pair} 1290 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=M26 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l101 sig_type=std_logic lab=STACK_B}
C {lab_pin.sym} 1780 1200 2 0 {name=l102 sig_type=std_logic lab=GATE_UP_B}
C {lab_pin.sym} 1820 1230 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1200 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {late input at the bottom, its turn-on charge stays off DOWN_B} 1890 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=M27 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l105 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2380 1200 2 0 {name=l106 sig_type=std_logic lab=DOWN_B}
C {lab_pin.sym} 2420 1230 0 0 {name=l107 sig_type=std_logic lab=GATE_DOWN}
C {lab_pin.sym} 2420 1200 0 0 {name=l108 sig_type=std_logic lab=AVDD}
T {drives the pull-down gates of eight units} 2490 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1200 0 0 {name=M28 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l109 sig_type=std_logic lab=GATE_DOWN}
C {lab_pin.sym} 2980 1200 2 0 {name=l110 sig_type=std_logic lab=DOWN_B}
C {lab_pin.sym} 3020 1230 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {drives the pull-down gates of eight units} 3090 1180 0 0 0.2 0.2 {}
