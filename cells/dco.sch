v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1200 0 0 {name=p1 lab=vcc}
C {iopin.sym} -1400 -1180 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -1160 0 0 {name=p3 lab=ibias}
C {ipin.sym} -1400 -1140 0 0 {name=p4 lab=u0}
C {ipin.sym} -1400 -1120 0 0 {name=p5 lab=u1}
C {ipin.sym} -1400 -1100 0 0 {name=p6 lab=u2}
C {ipin.sym} -1400 -1080 0 0 {name=p7 lab=u3}
C {ipin.sym} -1400 -1060 0 0 {name=p8 lab=u4}
C {ipin.sym} -1400 -1040 0 0 {name=p9 lab=u5}
C {ipin.sym} -1400 -1020 0 0 {name=p10 lab=u6}
C {ipin.sym} -1400 -1000 0 0 {name=p11 lab=u7}
C {ipin.sym} -1400 -980 0 0 {name=p12 lab=u8}
C {ipin.sym} -1400 -960 0 0 {name=p13 lab=u9}
C {ipin.sym} -1400 -940 0 0 {name=p14 lab=s0}
C {ipin.sym} -1400 -920 0 0 {name=p15 lab=s1}
C {ipin.sym} -1400 -900 0 0 {name=p16 lab=s2}
C {ipin.sym} -1400 -880 0 0 {name=p17 lab=s3}
C {ipin.sym} -1400 -860 0 0 {name=p18 lab=s4}
C {ipin.sym} -1400 -840 0 0 {name=p19 lab=s5}
C {ipin.sym} -1400 -820 0 0 {name=p20 lab=s6}
C {opin.sym} -1400 -800 0 0 {name=p21 lab=outp}
C {opin.sym} -1400 -780 0 0 {name=p22 lab=outn}
T {three-stage npn13G2 cml ring; each stage steers a fixed current between its input pair and its latch pair} -1400 -1300 0 0 0.3 0.3 {}
T {mos junction areas: the kit's models compute as, ad, ps and pd from w and ng} -1400 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -600 0 0 {name=M1 l=2u w=1u ng=1 m=61 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -630 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -1020 -600 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -980 -570 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -980 -600 0 0 {name=l4 lab=vss}
T {ibias diode, 61 dac units: 20 uA sets 0.33 uA a unit, weak inversion} -960 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -600 0 0 {name=R1 w=0.5u l=86.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -630 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} -600 -570 0 0 {name=l6 lab=vref}
T {steering reference 0.55 vcc, 15 uA: about 0.35 V under a 1.14 V code high} -560 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -400 0 0 {name=R2 w=0.5u l=105.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -430 0 0 {name=l7 lab=vref}
C {lab_pin.sym} -600 -370 0 0 {name=l8 lab=vss}
T {lower leg of the divider} -560 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 100 0 0 {name=M2 l=2u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 70 0 0 {name=l9 lab=du0}
C {lab_pin.sym} -1020 100 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} -980 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -980 100 0 0 {name=l12 lab=vss}
T {unit cell: 128 units of 1u x 2u, the sub-dac's full scale plus one lsb} -960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -100 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -130 0 0 {name=l13 lab=na}
C {lab_pin.sym} -1020 -100 0 0 {name=l14 lab=u0}
C {lab_pin.sym} -980 -70 0 0 {name=l15 lab=du0}
C {lab_pin.sym} -980 -100 0 0 {name=l16 lab=vss}
T {to a when the code is high; one switch a unit, so every cell sees the same drain voltage} -960 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -240 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -270 0 0 {name=l17 lab=nb}
C {lab_pin.sym} -920 -240 0 0 {name=l18 lab=vref}
C {lab_pin.sym} -880 -210 0 0 {name=l19 lab=du0}
C {lab_pin.sym} -880 -240 0 0 {name=l20 lab=vss}
T {to b otherwise} -860 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 100 0 0 {name=M5 l=2u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 70 0 0 {name=l21 lab=du1}
C {lab_pin.sym} -760 100 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} -720 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -720 100 0 0 {name=l24 lab=vss}
T {128 units} -700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -100 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -130 0 0 {name=l25 lab=na}
C {lab_pin.sym} -760 -100 0 0 {name=l26 lab=u1}
C {lab_pin.sym} -720 -70 0 0 {name=l27 lab=du1}
C {lab_pin.sym} -720 -100 0 0 {name=l28 lab=vss}
T {128 switches} -700 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -240 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -270 0 0 {name=l29 lab=nb}
C {lab_pin.sym} -660 -240 0 0 {name=l30 lab=vref}
C {lab_pin.sym} -620 -210 0 0 {name=l31 lab=du1}
C {lab_pin.sym} -620 -240 0 0 {name=l32 lab=vss}
T {to b} -600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 100 0 0 {name=M8 l=2u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 70 0 0 {name=l33 lab=du2}
C {lab_pin.sym} -500 100 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} -460 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -460 100 0 0 {name=l36 lab=vss}
T {128 units} -440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -100 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -130 0 0 {name=l37 lab=na}
C {lab_pin.sym} -500 -100 0 0 {name=l38 lab=u2}
C {lab_pin.sym} -460 -70 0 0 {name=l39 lab=du2}
C {lab_pin.sym} -460 -100 0 0 {name=l40 lab=vss}
T {128 switches} -440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -240 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -270 0 0 {name=l41 lab=nb}
C {lab_pin.sym} -400 -240 0 0 {name=l42 lab=vref}
C {lab_pin.sym} -360 -210 0 0 {name=l43 lab=du2}
C {lab_pin.sym} -360 -240 0 0 {name=l44 lab=vss}
T {to b} -340 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 100 0 0 {name=M11 l=2u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 70 0 0 {name=l45 lab=du3}
C {lab_pin.sym} -240 100 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} -200 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -200 100 0 0 {name=l48 lab=vss}
T {128 units} -180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -100 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=l49 lab=na}
C {lab_pin.sym} -240 -100 0 0 {name=l50 lab=u3}
C {lab_pin.sym} -200 -70 0 0 {name=l51 lab=du3}
C {lab_pin.sym} -200 -100 0 0 {name=l52 lab=vss}
T {128 switches} -180 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -240 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -270 0 0 {name=l53 lab=nb}
C {lab_pin.sym} -140 -240 0 0 {name=l54 lab=vref}
C {lab_pin.sym} -100 -210 0 0 {name=l55 lab=du3}
C {lab_pin.sym} -100 -240 0 0 {name=l56 lab=vss}
T {to b} -80 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 100 0 0 {name=M14 l=2u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 70 0 0 {name=l57 lab=du4}
C {lab_pin.sym} 20 100 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 60 130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 60 100 0 0 {name=l60 lab=vss}
T {128 units} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -100 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -130 0 0 {name=l61 lab=na}
C {lab_pin.sym} 20 -100 0 0 {name=l62 lab=u4}
C {lab_pin.sym} 60 -70 0 0 {name=l63 lab=du4}
C {lab_pin.sym} 60 -100 0 0 {name=l64 lab=vss}
T {128 switches} 80 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -240 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -270 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 120 -240 0 0 {name=l66 lab=vref}
C {lab_pin.sym} 160 -210 0 0 {name=l67 lab=du4}
C {lab_pin.sym} 160 -240 0 0 {name=l68 lab=vss}
T {to b} 180 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M17 l=2u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l69 lab=du5}
C {lab_pin.sym} 280 100 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 320 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l72 lab=vss}
T {128 units} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l73 lab=na}
C {lab_pin.sym} 280 -100 0 0 {name=l74 lab=u5}
C {lab_pin.sym} 320 -70 0 0 {name=l75 lab=du5}
C {lab_pin.sym} 320 -100 0 0 {name=l76 lab=vss}
T {128 switches} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 380 -240 0 0 {name=l78 lab=vref}
C {lab_pin.sym} 420 -210 0 0 {name=l79 lab=du5}
C {lab_pin.sym} 420 -240 0 0 {name=l80 lab=vss}
T {to b} 440 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 0 {name=M20 l=2u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 70 0 0 {name=l81 lab=du6}
C {lab_pin.sym} 540 100 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 580 130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l84 lab=vss}
T {128 units} 600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -100 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -130 0 0 {name=l85 lab=na}
C {lab_pin.sym} 540 -100 0 0 {name=l86 lab=u6}
C {lab_pin.sym} 580 -70 0 0 {name=l87 lab=du6}
C {lab_pin.sym} 580 -100 0 0 {name=l88 lab=vss}
T {128 switches} 600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -240 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -270 0 0 {name=l89 lab=nb}
C {lab_pin.sym} 640 -240 0 0 {name=l90 lab=vref}
C {lab_pin.sym} 680 -210 0 0 {name=l91 lab=du6}
C {lab_pin.sym} 680 -240 0 0 {name=l92 lab=vss}
T {to b} 700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 0 0 {name=M23 l=2u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l93 lab=du7}
C {lab_pin.sym} 800 100 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 840 130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 840 100 0 0 {name=l96 lab=vss}
T {128 units} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -100 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -130 0 0 {name=l97 lab=na}
C {lab_pin.sym} 800 -100 0 0 {name=l98 lab=u7}
C {lab_pin.sym} 840 -70 0 0 {name=l99 lab=du7}
C {lab_pin.sym} 840 -100 0 0 {name=l100 lab=vss}
T {128 switches} 860 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -240 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -270 0 0 {name=l101 lab=nb}
C {lab_pin.sym} 900 -240 0 0 {name=l102 lab=vref}
C {lab_pin.sym} 940 -210 0 0 {name=l103 lab=du7}
C {lab_pin.sym} 940 -240 0 0 {name=l104 lab=vss}
T {to b} 960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=M26 l=2u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l105 lab=du8}
C {lab_pin.sym} 1060 100 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 1100 130 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1100 100 0 0 {name=l108 lab=vss}
T {128 units} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -100 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l109 lab=na}
C {lab_pin.sym} 1060 -100 0 0 {name=l110 lab=u8}
C {lab_pin.sym} 1100 -70 0 0 {name=l111 lab=du8}
C {lab_pin.sym} 1100 -100 0 0 {name=l112 lab=vss}
T {128 switches} 1120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -240 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -270 0 0 {name=l113 lab=nb}
C {lab_pin.sym} 1160 -240 0 0 {name=l114 lab=vref}
C {lab_pin.sym} 1200 -210 0 0 {name=l115 lab=du8}
C {lab_pin.sym} 1200 -240 0 0 {name=l116 lab=vss}
T {to b} 1220 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 100 0 0 {name=M29 l=2u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 70 0 0 {name=l117 lab=du9}
C {lab_pin.sym} 1320 100 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 1360 130 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1360 100 0 0 {name=l120 lab=vss}
T {128 units} 1380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -100 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -130 0 0 {name=l121 lab=na}
C {lab_pin.sym} 1320 -100 0 0 {name=l122 lab=u9}
C {lab_pin.sym} 1360 -70 0 0 {name=l123 lab=du9}
C {lab_pin.sym} 1360 -100 0 0 {name=l124 lab=vss}
T {128 switches} 1380 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -240 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 0 {name=l125 lab=nb}
C {lab_pin.sym} 1420 -240 0 0 {name=l126 lab=vref}
C {lab_pin.sym} 1460 -210 0 0 {name=l127 lab=du9}
C {lab_pin.sym} 1460 -240 0 0 {name=l128 lab=vss}
T {to b} 1480 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M32 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l129 lab=ds0}
C {lab_pin.sym} 1580 100 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 1620 130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l132 lab=vss}
T {sub-dac bit 0: 1 units of 1u x 2u} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l133 lab=na}
C {lab_pin.sym} 1580 -100 0 0 {name=l134 lab=s0}
C {lab_pin.sym} 1620 -70 0 0 {name=l135 lab=ds0}
C {lab_pin.sym} 1620 -100 0 0 {name=l136 lab=vss}
T {1 switch} 1640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -240 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -270 0 0 {name=l137 lab=nb}
C {lab_pin.sym} 1680 -240 0 0 {name=l138 lab=vref}
C {lab_pin.sym} 1720 -210 0 0 {name=l139 lab=ds0}
C {lab_pin.sym} 1720 -240 0 0 {name=l140 lab=vss}
T {to b} 1740 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 100 0 0 {name=M35 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 70 0 0 {name=l141 lab=ds1}
C {lab_pin.sym} 1840 100 0 0 {name=l142 lab=ibias}
C {lab_pin.sym} 1880 130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1880 100 0 0 {name=l144 lab=vss}
T {2 units} 1900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -100 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -130 0 0 {name=l145 lab=na}
C {lab_pin.sym} 1840 -100 0 0 {name=l146 lab=s1}
C {lab_pin.sym} 1880 -70 0 0 {name=l147 lab=ds1}
C {lab_pin.sym} 1880 -100 0 0 {name=l148 lab=vss}
T {2 switches} 1900 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -240 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -270 0 0 {name=l149 lab=nb}
C {lab_pin.sym} 1940 -240 0 0 {name=l150 lab=vref}
C {lab_pin.sym} 1980 -210 0 0 {name=l151 lab=ds1}
C {lab_pin.sym} 1980 -240 0 0 {name=l152 lab=vss}
T {to b} 2000 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 100 0 0 {name=M38 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 70 0 0 {name=l153 lab=ds2}
C {lab_pin.sym} 2100 100 0 0 {name=l154 lab=ibias}
C {lab_pin.sym} 2140 130 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2140 100 0 0 {name=l156 lab=vss}
T {4 units} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -100 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -130 0 0 {name=l157 lab=na}
C {lab_pin.sym} 2100 -100 0 0 {name=l158 lab=s2}
C {lab_pin.sym} 2140 -70 0 0 {name=l159 lab=ds2}
C {lab_pin.sym} 2140 -100 0 0 {name=l160 lab=vss}
T {4 switches} 2160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -240 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -270 0 0 {name=l161 lab=nb}
C {lab_pin.sym} 2200 -240 0 0 {name=l162 lab=vref}
C {lab_pin.sym} 2240 -210 0 0 {name=l163 lab=ds2}
C {lab_pin.sym} 2240 -240 0 0 {name=l164 lab=vss}
T {to b} 2260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 100 0 0 {name=M41 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 70 0 0 {name=l165 lab=ds3}
C {lab_pin.sym} 2360 100 0 0 {name=l166 lab=ibias}
C {lab_pin.sym} 2400 130 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2400 100 0 0 {name=l168 lab=vss}
T {8 units} 2420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -100 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 0 {name=l169 lab=na}
C {lab_pin.sym} 2360 -100 0 0 {name=l170 lab=s3}
C {lab_pin.sym} 2400 -70 0 0 {name=l171 lab=ds3}
C {lab_pin.sym} 2400 -100 0 0 {name=l172 lab=vss}
T {8 switches} 2420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -240 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -270 0 0 {name=l173 lab=nb}
C {lab_pin.sym} 2460 -240 0 0 {name=l174 lab=vref}
C {lab_pin.sym} 2500 -210 0 0 {name=l175 lab=ds3}
C {lab_pin.sym} 2500 -240 0 0 {name=l176 lab=vss}
T {to b} 2520 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 100 0 0 {name=M44 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 70 0 0 {name=l177 lab=ds4}
C {lab_pin.sym} 2620 100 0 0 {name=l178 lab=ibias}
C {lab_pin.sym} 2660 130 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2660 100 0 0 {name=l180 lab=vss}
T {16 units} 2680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -100 0 0 {name=M45 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -130 0 0 {name=l181 lab=na}
C {lab_pin.sym} 2620 -100 0 0 {name=l182 lab=s4}
C {lab_pin.sym} 2660 -70 0 0 {name=l183 lab=ds4}
C {lab_pin.sym} 2660 -100 0 0 {name=l184 lab=vss}
T {16 switches} 2680 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -240 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -270 0 0 {name=l185 lab=nb}
C {lab_pin.sym} 2720 -240 0 0 {name=l186 lab=vref}
C {lab_pin.sym} 2760 -210 0 0 {name=l187 lab=ds4}
C {lab_pin.sym} 2760 -240 0 0 {name=l188 lab=vss}
T {to b} 2780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=M47 l=2u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 0 {name=l189 lab=ds5}
C {lab_pin.sym} 2880 100 0 0 {name=l190 lab=ibias}
C {lab_pin.sym} 2920 130 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2920 100 0 0 {name=l192 lab=vss}
T {32 units} 2940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -100 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 0 {name=l193 lab=na}
C {lab_pin.sym} 2880 -100 0 0 {name=l194 lab=s5}
C {lab_pin.sym} 2920 -70 0 0 {name=l195 lab=ds5}
C {lab_pin.sym} 2920 -100 0 0 {name=l196 lab=vss}
T {32 switches} 2940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -240 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 0 {name=l197 lab=nb}
C {lab_pin.sym} 2980 -240 0 0 {name=l198 lab=vref}
C {lab_pin.sym} 3020 -210 0 0 {name=l199 lab=ds5}
C {lab_pin.sym} 3020 -240 0 0 {name=l200 lab=vss}
T {to b} 3040 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 100 0 0 {name=M50 l=2u w=1u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 70 0 0 {name=l201 lab=ds6}
C {lab_pin.sym} 3140 100 0 0 {name=l202 lab=ibias}
C {lab_pin.sym} 3180 130 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 3180 100 0 0 {name=l204 lab=vss}
T {64 units} 3200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 -100 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -130 0 0 {name=l205 lab=na}
C {lab_pin.sym} 3140 -100 0 0 {name=l206 lab=s6}
C {lab_pin.sym} 3180 -70 0 0 {name=l207 lab=ds6}
C {lab_pin.sym} 3180 -100 0 0 {name=l208 lab=vss}
T {64 switches} 3200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 -240 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -270 0 0 {name=l209 lab=nb}
C {lab_pin.sym} 3240 -240 0 0 {name=l210 lab=vref}
C {lab_pin.sym} 3280 -210 0 0 {name=l211 lab=ds6}
C {lab_pin.sym} 3280 -240 0 0 {name=l212 lab=vss}
T {to b} 3300 -300 0 0 0.2 0.2 {}
T {a unit cell is 128 units and the sub-dac 127, so fine 127 to 128 steps one lsb and the current rises with every code} -1000 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 700 0 0 {name=M60 l=2u w=200u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 670 0 0 {name=l213 lab=vcc}
C {lab_pin.sym} -1020 700 0 0 {name=l214 lab=na}
C {lab_pin.sym} -980 730 0 0 {name=l215 lab=na}
C {lab_pin.sym} -980 700 0 0 {name=l216 lab=vcc}
T {dac output a, 200 fingers of 1u x 2u: twice the length for a quarter of the flicker and more overdrive} -960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 700 0 0 {name=M61 l=2u w=138u ng=138 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 670 0 0 {name=l217 lab=vcc}
C {lab_pin.sym} -720 700 0 0 {name=l218 lab=na}
C {lab_pin.sym} -680 730 0 0 {name=l219 lab=nin}
C {lab_pin.sym} -680 700 0 0 {name=l220 lab=vcc}
T {a x 138/200 to the input line} -660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 700 0 0 {name=M62 l=2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 670 0 0 {name=l221 lab=vcc}
C {lab_pin.sym} -420 700 0 0 {name=l222 lab=na}
C {lab_pin.sym} -380 730 0 0 {name=l223 lab=nl}
C {lab_pin.sym} -380 700 0 0 {name=l224 lab=vcc}
T {a x 12/200 to the latch line} -360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 700 0 0 {name=M63 l=2u w=200u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 670 0 0 {name=l225 lab=vcc}
C {lab_pin.sym} -120 700 0 0 {name=l226 lab=nb}
C {lab_pin.sym} -80 730 0 0 {name=l227 lab=nb}
C {lab_pin.sym} -80 700 0 0 {name=l228 lab=vcc}
T {dac output b, 200 fingers of 1u x 2u} -60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M64 l=2u w=75u ng=75 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l229 lab=vcc}
C {lab_pin.sym} 180 700 0 0 {name=l230 lab=nb}
C {lab_pin.sym} 220 730 0 0 {name=l231 lab=nin}
C {lab_pin.sym} 220 700 0 0 {name=l232 lab=vcc}
T {b x 75/200 to the input line} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M65 l=2u w=75u ng=75 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l233 lab=vcc}
C {lab_pin.sym} 480 700 0 0 {name=l234 lab=nb}
C {lab_pin.sym} 520 730 0 0 {name=l235 lab=nl}
C {lab_pin.sym} 520 700 0 0 {name=l236 lab=vcc}
T {b x 75/200 to the latch line} 540 640 0 0 0.2 0.2 {}
T {latch share of each stage current: 0.115 at the top code, 0.465 at code 0; the sum of both lines is fixed} -1000 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 950 0 0 {name=M66 l=0.6u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 920 0 0 {name=l237 lab=nin}
C {lab_pin.sym} -720 950 0 0 {name=l238 lab=nin}
C {lab_pin.sym} -680 980 0 0 {name=l239 lab=vss}
C {lab_pin.sym} -680 950 0 0 {name=l240 lab=vss}
T {input bias line, 18 fingers of 1u x 0.6u: its noise is common to the three tails, so it is large (10.8 um2) and carries 0.45 of a tail} -660 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 950 0 0 {name=M67 l=0.6u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 920 0 0 {name=l241 lab=nl}
C {lab_pin.sym} -420 950 0 0 {name=l242 lab=nl}
C {lab_pin.sym} -380 980 0 0 {name=l243 lab=vss}
C {lab_pin.sym} -380 950 0 0 {name=l244 lab=vss}
T {latch bias line, the same} -360 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=M97 l=2u w=1u ng=1 m=135 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 0 {name=l245 lab=na}
C {lab_pin.sym} 780 950 0 0 {name=l246 lab=ibias}
C {lab_pin.sym} 820 980 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 820 950 0 0 {name=l248 lab=vss}
T {keep-alive, 135 units: holds a below 1.32 V from vss at code 0} 840 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 950 0 0 {name=M98 l=2u w=1u ng=1 m=135 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 920 0 0 {name=l249 lab=nb}
C {lab_pin.sym} 1080 950 0 0 {name=l250 lab=ibias}
C {lab_pin.sym} 1120 980 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1120 950 0 0 {name=l252 lab=vss}
T {the same for b at the top code} 1140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 700 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l253 lab=na}
C {lab_pin.sym} 800 730 0 0 {name=l254 lab=vss}
T {wire: 50 um across the dac at 0.2 fF/um} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l255 lab=nb}
C {lab_pin.sym} 1000 730 0 0 {name=l256 lab=vss}
T {same as C1} 1040 640 0 0 0.2 0.2 {}
T {stage 1} -1000 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -1000 1500 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -980 1470 0 0 {name=l257 lab=n1}
C {lab_pin.sym} -1020 1500 0 0 {name=l258 lab=outn}
C {lab_pin.sym} -980 1530 0 0 {name=l259 lab=ei1}
C {lab_pin.sym} -980 1500 0 0 {name=l260 lab=vss}
T {input pair: 0.5 to 0.9 mA, near peak fT} -960 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -800 1500 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 1470 0 0 {name=l261 lab=p1}
C {lab_pin.sym} -820 1500 0 0 {name=l262 lab=outp}
C {lab_pin.sym} -780 1530 0 0 {name=l263 lab=ei1}
C {lab_pin.sym} -780 1500 0 0 {name=l264 lab=vss}
T {same} -760 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -600 1500 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 1470 0 0 {name=l265 lab=p1}
C {lab_pin.sym} -620 1500 0 0 {name=l266 lab=n1}
C {lab_pin.sym} -580 1530 0 0 {name=l267 lab=el1}
C {lab_pin.sym} -580 1500 0 0 {name=l268 lab=vss}
T {latch pair: holds the old state, slowing each flip} -560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 1500 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 1470 0 0 {name=l269 lab=n1}
C {lab_pin.sym} -420 1500 0 0 {name=l270 lab=p1}
C {lab_pin.sym} -380 1530 0 0 {name=l271 lab=el1}
C {lab_pin.sym} -380 1500 0 0 {name=l272 lab=vss}
T {same} -360 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 1350 0 0 {name=R3 w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 1320 0 0 {name=l273 lab=vcc}
C {lab_pin.sym} -900 1380 0 0 {name=l274 lab=p1}
T {450 ohm rppd like the bias resistor: 0.3 to 0.4 V swing} -860 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 1350 0 0 {name=R4 w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 1320 0 0 {name=l275 lab=vcc}
C {lab_pin.sym} -500 1380 0 0 {name=l276 lab=n1}
T {load} -460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 1350 0 0 {name=C3 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1320 0 0 {name=l277 lab=p1}
C {lab_pin.sym} -300 1380 0 0 {name=l278 lab=n1}
T {50 fF across the outputs: sets R*C, the frequency scale, centred in the range with the 0.6 um tails} -260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1700 0 0 {name=M68 l=0.6u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 1670 0 0 {name=l279 lab=ei1}
C {lab_pin.sym} -920 1700 0 0 {name=l280 lab=nin}
C {lab_pin.sym} -880 1730 0 0 {name=l281 lab=vss}
C {lab_pin.sym} -880 1700 0 0 {name=l282 lab=vss}
T {input tail, 40/18 of the line; l=0.6u for a quarter of the flicker at the cost of 2x the drain capacitance} -860 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1700 0 0 {name=M69 l=0.6u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1670 0 0 {name=l283 lab=el1}
C {lab_pin.sym} -520 1700 0 0 {name=l284 lab=nl}
C {lab_pin.sym} -480 1730 0 0 {name=l285 lab=vss}
C {lab_pin.sym} -480 1700 0 0 {name=l286 lab=vss}
T {latch tail, 40/18 of the line} -460 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 1600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -200 1570 0 0 {name=l287 lab=p1}
C {lab_pin.sym} -200 1630 0 0 {name=l288 lab=vss}
T {wire: 25 um at 0.2 fF/um} -160 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 1600 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 1570 0 0 {name=l289 lab=n1}
C {lab_pin.sym} -100 1630 0 0 {name=l290 lab=vss}
T {wire} -60 1540 0 0 0.2 0.2 {}
T {stage 2} -100 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -100 1500 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 1470 0 0 {name=l291 lab=n2}
C {lab_pin.sym} -120 1500 0 0 {name=l292 lab=p1}
C {lab_pin.sym} -80 1530 0 0 {name=l293 lab=ei2}
C {lab_pin.sym} -80 1500 0 0 {name=l294 lab=vss}
T {input pair} -60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1500 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 1470 0 0 {name=l295 lab=p2}
C {lab_pin.sym} 80 1500 0 0 {name=l296 lab=n1}
C {lab_pin.sym} 120 1530 0 0 {name=l297 lab=ei2}
C {lab_pin.sym} 120 1500 0 0 {name=l298 lab=vss}
T {same} 140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1500 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1470 0 0 {name=l299 lab=p2}
C {lab_pin.sym} 280 1500 0 0 {name=l300 lab=n2}
C {lab_pin.sym} 320 1530 0 0 {name=l301 lab=el2}
C {lab_pin.sym} 320 1500 0 0 {name=l302 lab=vss}
T {latch pair} 340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 1500 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1470 0 0 {name=l303 lab=n2}
C {lab_pin.sym} 480 1500 0 0 {name=l304 lab=p2}
C {lab_pin.sym} 520 1530 0 0 {name=l305 lab=el2}
C {lab_pin.sym} 520 1500 0 0 {name=l306 lab=vss}
T {same} 540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1350 0 0 {name=R5 w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1320 0 0 {name=l307 lab=vcc}
C {lab_pin.sym} 0 1380 0 0 {name=l308 lab=p2}
T {load} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1350 0 0 {name=R6 w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1320 0 0 {name=l309 lab=vcc}
C {lab_pin.sym} 400 1380 0 0 {name=l310 lab=n2}
T {load} 440 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1350 0 0 {name=C6 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1320 0 0 {name=l311 lab=p2}
C {lab_pin.sym} 600 1380 0 0 {name=l312 lab=n2}
T {same as C3} 640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M70 l=0.6u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l313 lab=ei2}
C {lab_pin.sym} -20 1700 0 0 {name=l314 lab=nin}
C {lab_pin.sym} 20 1730 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 20 1700 0 0 {name=l316 lab=vss}
T {input tail} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=M71 l=0.6u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l317 lab=el2}
C {lab_pin.sym} 380 1700 0 0 {name=l318 lab=nl}
C {lab_pin.sym} 420 1730 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 420 1700 0 0 {name=l320 lab=vss}
T {latch tail} 440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1600 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 1570 0 0 {name=l321 lab=p2}
C {lab_pin.sym} 700 1630 0 0 {name=l322 lab=vss}
T {wire} 740 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1600 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l323 lab=n2}
C {lab_pin.sym} 800 1630 0 0 {name=l324 lab=vss}
T {wire} 840 1540 0 0 0.2 0.2 {}
T {stage 3: outputs cross back to stage 1} 800 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 800 1500 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1470 0 0 {name=l325 lab=outn}
C {lab_pin.sym} 780 1500 0 0 {name=l326 lab=p2}
C {lab_pin.sym} 820 1530 0 0 {name=l327 lab=ei3}
C {lab_pin.sym} 820 1500 0 0 {name=l328 lab=vss}
T {input pair} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1500 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1470 0 0 {name=l329 lab=outp}
C {lab_pin.sym} 980 1500 0 0 {name=l330 lab=n2}
C {lab_pin.sym} 1020 1530 0 0 {name=l331 lab=ei3}
C {lab_pin.sym} 1020 1500 0 0 {name=l332 lab=vss}
T {same} 1040 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1470 0 0 {name=l333 lab=outp}
C {lab_pin.sym} 1180 1500 0 0 {name=l334 lab=outn}
C {lab_pin.sym} 1220 1530 0 0 {name=l335 lab=el3}
C {lab_pin.sym} 1220 1500 0 0 {name=l336 lab=vss}
T {latch pair} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1500 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1470 0 0 {name=l337 lab=outn}
C {lab_pin.sym} 1380 1500 0 0 {name=l338 lab=outp}
C {lab_pin.sym} 1420 1530 0 0 {name=l339 lab=el3}
C {lab_pin.sym} 1420 1500 0 0 {name=l340 lab=vss}
T {same} 1440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1350 0 0 {name=R7 w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1320 0 0 {name=l341 lab=vcc}
C {lab_pin.sym} 900 1380 0 0 {name=l342 lab=outp}
T {load} 940 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1350 0 0 {name=R8 w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1320 0 0 {name=l343 lab=vcc}
C {lab_pin.sym} 1300 1380 0 0 {name=l344 lab=outn}
T {load} 1340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1350 0 0 {name=C9 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1320 0 0 {name=l345 lab=outp}
C {lab_pin.sym} 1500 1380 0 0 {name=l346 lab=outn}
T {same as C3} 1540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=M72 l=0.6u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l347 lab=ei3}
C {lab_pin.sym} 880 1700 0 0 {name=l348 lab=nin}
C {lab_pin.sym} 920 1730 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 920 1700 0 0 {name=l350 lab=vss}
T {input tail} 940 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1700 0 0 {name=M73 l=0.6u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1670 0 0 {name=l351 lab=el3}
C {lab_pin.sym} 1280 1700 0 0 {name=l352 lab=nl}
C {lab_pin.sym} 1320 1730 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 1320 1700 0 0 {name=l354 lab=vss}
T {latch tail} 1340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1600 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l355 lab=outp}
C {lab_pin.sym} 1600 1630 0 0 {name=l356 lab=vss}
T {wire} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1600 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l357 lab=outn}
C {lab_pin.sym} 1700 1630 0 0 {name=l358 lab=vss}
T {wire} 1740 1540 0 0 0.2 0.2 {}
T {no-bias clamp: with vcc up and no bias current (vdd down or the bias not started) nothing pulls a and b down, and they rise past 1.32 V from the low codes} 1400 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 950 0 0 {name=M99 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 920 0 0 {name=l400 lab=vref}
C {lab_pin.sym} 1380 950 0 0 {name=l401 lab=vss}
C {lab_pin.sym} 1420 980 0 0 {name=l402 lab=nob}
C {lab_pin.sym} 1420 950 0 0 {name=l403 lab=vref}
T {pull-up to vref, 0.2 to 0.7 uA; body at vref keeps every pair under 0.9 V} 1440 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 950 0 0 {name=M100 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 920 0 0 {name=l404 lab=nob}
C {lab_pin.sym} 1680 950 0 0 {name=l405 lab=ibias}
C {lab_pin.sym} 1720 980 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 1720 950 0 0 {name=l407 lab=vss}
T {8 dac units, 1.6 uA or more with bias: holds nob within 15 mV of vss} 1740 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 950 0 0 {name=M101 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 920 0 0 {name=l408 lab=na}
C {lab_pin.sym} 1980 950 0 0 {name=l409 lab=nob}
C {lab_pin.sym} 2020 980 0 0 {name=l410 lab=vss}
C {lab_pin.sym} 2020 950 0 0 {name=l411 lab=vss}
T {clamp of a: with nob at vref, 0.2 to 0.6 mA holds a near 1 V} 2040 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 950 0 0 {name=M102 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 920 0 0 {name=l412 lab=nb}
C {lab_pin.sym} 2280 950 0 0 {name=l413 lab=nob}
C {lab_pin.sym} 2320 980 0 0 {name=l414 lab=vss}
C {lab_pin.sym} 2320 950 0 0 {name=l415 lab=vss}
T {the same for b} 2340 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 950 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 920 0 0 {name=l416 lab=nob}
C {lab_pin.sym} 2600 980 0 0 {name=l417 lab=vss}
T {wire: 10 um at 0.2 fF/um} 2640 890 0 0 0.2 0.2 {}
