v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two static divide-by-2 flip-flops in a Johnson ring (a -> b, b inverted -> a), both clocked by the DCO: divide by 4, 50% duty
each latch: npn track and hold pairs over nmos clock devices with sources at vss (no tail stack, which 1.425 V can't hold)
clock ac-coupled onto the nmos gates and biased from the ibias diode, so the CML levels near vcc never reach an lv gate
the kit's MOS models compute as, ad, ps and pd from w and ng} -200 -440 0 0 0.3 0.3 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=ibias}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=inn}
C {opin.sym} -200 -280 0 0 {name=p6 lab=qp}
C {opin.sym} -200 -260 0 0 {name=p7 lab=qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ibias diode: 20 uA at about 0.6 V sets the gate bias of every clock device} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=ck}
T {bias feed, 10 kohm: ac-coupling corner 130 MHz, far below 1.5 GHz} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 500 30 0 0 {name=l8 lab=ckb}
T {same as R1} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 700 30 0 0 {name=l10 lab=ck}
T {96 fF against about 25 fF of gates and wire: 80% of the DCO swing reaches them} 740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=ckb}
T {same as C1} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1100 30 0 0 {name=l14 lab=vss}
T {wire: 40 um to four latches at 0.2 fF/um} 1140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=ckb}
C {lab_pin.sym} 1300 30 0 0 {name=l16 lab=vss}
T {same as C3} 1340 -50 0 0 0.2 0.2 {}
T {latch a1: tracks on ckb, holds on ck} -150 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=man}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=et_a1}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {track pair, Nx=1: 150 to 300 uA, fT far above 5 GHz} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {twin of Q1} 240 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 0 {name=l21 lab=map}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=qp}
C {lab_pin.sym} 220 430 0 0 {name=l23 lab=et_a1}
C {lab_pin.sym} 220 400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=man}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=map}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=eh_a1}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vss}
T {hold pair, cross-coupled} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {twin of Q3} 640 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l29 lab=map}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=man}
C {lab_pin.sym} 620 430 0 0 {name=l31 lab=eh_a1}
C {lab_pin.sym} 620 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=et_a1}
C {lab_pin.sym} 180 600 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 220 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l36 lab=vss}
T {track clock, 2 x M1: 40 uA at rest} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l37 lab=eh_a1}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 620 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=vss}
T {hold clock twice the track clock: each latch closes before its neighbour opens, no race-through on slow edges} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R3 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 800 430 0 0 {name=l42 lab=map}
T {load 1.2 kohm: 250 mV swing at 200 uA, PTAT with the bias current} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R4 w=1u l=4.42u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 1000 430 0 0 {name=l44 lab=man}
T {1.7% longer than its twin: breaks the balanced start, where a noiseless simulation can sit} 1040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l45 lab=map}
C {lab_pin.sym} 1200 430 0 0 {name=l46 lab=vss}
T {wire: 20 um each output} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
T {as C5} 1440 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 370 0 0 {name=l47 lab=man}
C {lab_pin.sym} 1400 430 0 0 {name=l48 lab=vss}
T {latch a2: tracks on ck, holds on ckb} -150 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
T {track pair, as Q1} 40 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=an}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=map}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=et_a2}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 900 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
T {track pair, as Q1} 240 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 870 0 0 {name=l53 lab=ap}
C {lab_pin.sym} 180 900 0 0 {name=l54 lab=man}
C {lab_pin.sym} 220 930 0 0 {name=l55 lab=et_a2}
C {lab_pin.sym} 220 900 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 900 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, as Q3} 440 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 0 {name=l57 lab=an}
C {lab_pin.sym} 380 900 0 0 {name=l58 lab=ap}
C {lab_pin.sym} 420 930 0 0 {name=l59 lab=eh_a2}
C {lab_pin.sym} 420 900 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, as Q3} 640 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l61 lab=ap}
C {lab_pin.sym} 580 900 0 0 {name=l62 lab=an}
C {lab_pin.sym} 620 930 0 0 {name=l63 lab=eh_a2}
C {lab_pin.sym} 620 900 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {track clock, as M2} 240 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1070 0 0 {name=l65 lab=et_a2}
C {lab_pin.sym} 180 1100 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 220 1130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold clock, as M3} 640 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1070 0 0 {name=l69 lab=eh_a2}
C {lab_pin.sym} 580 1100 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 620 1130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R5 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R3} 840 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 870 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 800 930 0 0 {name=l74 lab=ap}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=R6 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R3} 1040 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 870 0 0 {name=l75 lab=vcc}
C {lab_pin.sym} 1000 930 0 0 {name=l76 lab=an}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
T {as C5} 1240 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 870 0 0 {name=l77 lab=ap}
C {lab_pin.sym} 1200 930 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 900 0 0 {name=C8 model=cparasitic C=4f spiceprefix=X}
T {as C5} 1440 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 870 0 0 {name=l79 lab=an}
C {lab_pin.sym} 1400 930 0 0 {name=l80 lab=vss}
T {latch b1: tracks on ckb, holds on ck} -150 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
T {track pair, as Q1} 40 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 0 {name=l81 lab=mbn}
C {lab_pin.sym} -20 1400 0 0 {name=l82 lab=ap}
C {lab_pin.sym} 20 1430 0 0 {name=l83 lab=et_b1}
C {lab_pin.sym} 20 1400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1400 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
T {track pair, as Q1} 240 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1370 0 0 {name=l85 lab=mbp}
C {lab_pin.sym} 180 1400 0 0 {name=l86 lab=an}
C {lab_pin.sym} 220 1430 0 0 {name=l87 lab=et_b1}
C {lab_pin.sym} 220 1400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1400 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, as Q3} 440 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1370 0 0 {name=l89 lab=mbn}
C {lab_pin.sym} 380 1400 0 0 {name=l90 lab=mbp}
C {lab_pin.sym} 420 1430 0 0 {name=l91 lab=eh_b1}
C {lab_pin.sym} 420 1400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1400 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, as Q3} 640 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1370 0 0 {name=l93 lab=mbp}
C {lab_pin.sym} 580 1400 0 0 {name=l94 lab=mbn}
C {lab_pin.sym} 620 1430 0 0 {name=l95 lab=eh_b1}
C {lab_pin.sym} 620 1400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {track clock, as M2} 240 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1570 0 0 {name=l97 lab=et_b1}
C {lab_pin.sym} 180 1600 0 0 {name=l98 lab=ckb}
C {lab_pin.sym} 220 1630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold clock, as M3} 640 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1570 0 0 {name=l101 lab=eh_b1}
C {lab_pin.sym} 580 1600 0 0 {name=l102 lab=ck}
C {lab_pin.sym} 620 1630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 800 1400 0 0 {name=R7 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R3} 840 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1370 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 800 1430 0 0 {name=l106 lab=mbp}
C {sg13g2_pr/rppd.sym} 1000 1400 0 0 {name=R8 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R3} 1040 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1370 0 0 {name=l107 lab=vcc}
C {lab_pin.sym} 1000 1430 0 0 {name=l108 lab=mbn}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X}
T {as C5} 1240 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1370 0 0 {name=l109 lab=mbp}
C {lab_pin.sym} 1200 1430 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1400 0 0 {name=C10 model=cparasitic C=4f spiceprefix=X}
T {as C5} 1440 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1370 0 0 {name=l111 lab=mbn}
C {lab_pin.sym} 1400 1430 0 0 {name=l112 lab=vss}
T {latch b2: tracks on ck, holds on ckb} -150 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1900 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
T {track pair, as Q1} 40 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1870 0 0 {name=l113 lab=qn}
C {lab_pin.sym} -20 1900 0 0 {name=l114 lab=mbp}
C {lab_pin.sym} 20 1930 0 0 {name=l115 lab=et_b2}
C {lab_pin.sym} 20 1900 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1900 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
T {track pair, as Q1} 240 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1870 0 0 {name=l117 lab=qp}
C {lab_pin.sym} 180 1900 0 0 {name=l118 lab=mbn}
C {lab_pin.sym} 220 1930 0 0 {name=l119 lab=et_b2}
C {lab_pin.sym} 220 1900 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1900 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, as Q3} 440 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1870 0 0 {name=l121 lab=qn}
C {lab_pin.sym} 380 1900 0 0 {name=l122 lab=qp}
C {lab_pin.sym} 420 1930 0 0 {name=l123 lab=eh_b2}
C {lab_pin.sym} 420 1900 0 0 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1900 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, as Q3} 640 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1870 0 0 {name=l125 lab=qp}
C {lab_pin.sym} 580 1900 0 0 {name=l126 lab=qn}
C {lab_pin.sym} 620 1930 0 0 {name=l127 lab=eh_b2}
C {lab_pin.sym} 620 1900 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {track clock, as M2} 240 2050 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2070 0 0 {name=l129 lab=et_b2}
C {lab_pin.sym} 180 2100 0 0 {name=l130 lab=ck}
C {lab_pin.sym} 220 2130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 220 2100 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold clock, as M3} 640 2050 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2070 0 0 {name=l133 lab=eh_b2}
C {lab_pin.sym} 580 2100 0 0 {name=l134 lab=ckb}
C {lab_pin.sym} 620 2130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=l136 lab=vss}
C {sg13g2_pr/rppd.sym} 800 1900 0 0 {name=R9 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R3} 840 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1870 0 0 {name=l137 lab=vcc}
C {lab_pin.sym} 800 1930 0 0 {name=l138 lab=qp}
C {sg13g2_pr/rppd.sym} 1000 1900 0 0 {name=R10 w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as R3} 1040 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1870 0 0 {name=l139 lab=vcc}
C {lab_pin.sym} 1000 1930 0 0 {name=l140 lab=qn}
C {sg13g2_pr/cap_cpara.sym} 1200 1900 0 0 {name=C11 model=cparasitic C=4f spiceprefix=X}
T {as C5} 1240 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1870 0 0 {name=l141 lab=qp}
C {lab_pin.sym} 1200 1930 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1900 0 0 {name=C12 model=cparasitic C=4f spiceprefix=X}
T {as C5} 1440 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1870 0 0 {name=l143 lab=qn}
C {lab_pin.sym} 1400 1930 0 0 {name=l144 lab=vss}
T {emitter bleeds: with vdd down there is no bias, the clock devices are off and their drains would rise to vcc less a leakage vbe, 1.36 V above a gate the clock swings below vss} -150 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=M10 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l145 lab=et_a1}
C {lab_pin.sym} -20 2300 0 0 {name=l146 lab=et_a1}
C {lab_pin.sym} 20 2330 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 2300 0 0 {name=l148 lab=vss}
T {diode bleed, long and narrow: a few uA at the emitter's 0.6 V, against 40 uA or more of clock current; holds the drains at 0.7 to 1.0 V with no bias} 40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=M11 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=l149 lab=eh_a1}
C {lab_pin.sym} 180 2300 0 0 {name=l150 lab=eh_a1}
C {lab_pin.sym} 220 2330 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 220 2300 0 0 {name=l152 lab=vss}
T {as M10} 240 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2300 0 0 {name=M12 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 0 {name=l153 lab=et_a2}
C {lab_pin.sym} 380 2300 0 0 {name=l154 lab=et_a2}
C {lab_pin.sym} 420 2330 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 420 2300 0 0 {name=l156 lab=vss}
T {as M10} 440 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2300 0 0 {name=M13 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 0 {name=l157 lab=eh_a2}
C {lab_pin.sym} 580 2300 0 0 {name=l158 lab=eh_a2}
C {lab_pin.sym} 620 2330 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 620 2300 0 0 {name=l160 lab=vss}
T {as M10} 640 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2300 0 0 {name=M14 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2270 0 0 {name=l161 lab=et_b1}
C {lab_pin.sym} 780 2300 0 0 {name=l162 lab=et_b1}
C {lab_pin.sym} 820 2330 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 820 2300 0 0 {name=l164 lab=vss}
T {as M10} 840 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2300 0 0 {name=M15 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 0 {name=l165 lab=eh_b1}
C {lab_pin.sym} 980 2300 0 0 {name=l166 lab=eh_b1}
C {lab_pin.sym} 1020 2330 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1020 2300 0 0 {name=l168 lab=vss}
T {as M10} 1040 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2300 0 0 {name=M16 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 0 {name=l169 lab=et_b2}
C {lab_pin.sym} 1180 2300 0 0 {name=l170 lab=et_b2}
C {lab_pin.sym} 1220 2330 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1220 2300 0 0 {name=l172 lab=vss}
T {as M10} 1240 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2300 0 0 {name=M17 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=l173 lab=eh_b2}
C {lab_pin.sym} 1380 2300 0 0 {name=l174 lab=eh_b2}
C {lab_pin.sym} 1420 2330 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1420 2300 0 0 {name=l176 lab=vss}
T {as M10} 1440 2250 0 0 0.2 0.2 {}
