v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divide by 6, 7 or 8: a four-flop Johnson counter (q1 = !q4, q2 = q1, q3 = q2, q4 = q3) whose terminal count 0111 jumps ahead by m
m is read at the terminal count alone, so a change of m takes effect with the next period and a period is always 6, 7 or 8 clocks
every one of the 16 states enters the count within five clocks for every m, so the counter starts by itself with no reset
static master-slave flops (transmission gate, inverter, weak keeper); the kit's MOS models compute as, ad, ps and pd from w and ng} -200 -440 0 0 0.3 0.3 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=m0}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=m1}
C {opin.sym} -200 -280 0 0 {name=p6 lab=div}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clkb, then clkd one inverter later: each master opens on clkd after its slave has closed on clkb, so no level races through} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock inverter, p twice the n} 290 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock inverter, p twice the n} 540 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 30 0 0 {name=l9 lab=clkd}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 520 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock inverter, p twice the n} 790 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 -30 0 0 {name=l13 lab=clkd}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=q4}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=ma1}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {flop 1, master: transmission gate 0.3/0.6 um, inverter 0.6/1.2 um, keeper 0.15 um at l = 1 um, which the gate overdrives at slow and -40 C up to 1.4 GHz} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transmission gate, p twice the n} 1290 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 30 0 0 {name=l21 lab=q4}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=clkd}
C {lab_pin.sym} 1270 -30 0 0 {name=l23 lab=ma1}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch inverter, p twice the n} 1540 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 30 0 0 {name=l25 lab=mb1}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=ma1}
C {lab_pin.sym} 1520 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch inverter, p twice the n} 1790 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 -30 0 0 {name=l29 lab=mb1}
C {lab_pin.sym} 1730 0 0 0 {name=l30 lab=ma1}
C {lab_pin.sym} 1770 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1770 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M9 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=ma1}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=mb1}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {keeper: weak, because at l = 0.13 um the gate can no longer write the latch; clock kicks then take a held node about 0.1 V past a rail at fast} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=M10 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, l = 1 um} 290 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 170 0 0 {name=l37 lab=ma1}
C {lab_pin.sym} 230 200 0 0 {name=l38 lab=mb1}
C {lab_pin.sym} 270 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 270 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l41 lab=mb1}
C {lab_pin.sym} 480 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 520 230 0 0 {name=l43 lab=sa1}
C {lab_pin.sym} 520 200 0 0 {name=l44 lab=vss}
T {slave: follows while clk is high; q1n = !q1 strong, sa1 = q1 held} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transmission gate, p twice the n} 790 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 230 0 0 {name=l45 lab=mb1}
C {lab_pin.sym} 730 200 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 770 170 0 0 {name=l47 lab=sa1}
C {lab_pin.sym} 770 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch inverter, p twice the n} 1040 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 230 0 0 {name=l49 lab=q1n}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=sa1}
C {lab_pin.sym} 1020 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch inverter, p twice the n} 1290 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 170 0 0 {name=l53 lab=q1n}
C {lab_pin.sym} 1230 200 0 0 {name=l54 lab=sa1}
C {lab_pin.sym} 1270 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1270 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M15 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, l = 1 um} 1540 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 230 0 0 {name=l57 lab=sa1}
C {lab_pin.sym} 1480 200 0 0 {name=l58 lab=q1n}
C {lab_pin.sym} 1520 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1520 200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 200 0 0 {name=M16 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, l = 1 um} 1790 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 170 0 0 {name=l61 lab=sa1}
C {lab_pin.sym} 1730 200 0 0 {name=l62 lab=q1n}
C {lab_pin.sym} 1770 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1770 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=q1n}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=ma2}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {flop 2: q2n = !q2 strong, sa2 = q2 held} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 400 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transmission gate, p twice the n} 290 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 430 0 0 {name=l69 lab=q1n}
C {lab_pin.sym} 230 400 0 0 {name=l70 lab=clkd}
C {lab_pin.sym} 270 370 0 0 {name=l71 lab=ma2}
C {lab_pin.sym} 270 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M19 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch inverter, p twice the n} 540 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 430 0 0 {name=l73 lab=mb2}
C {lab_pin.sym} 480 400 0 0 {name=l74 lab=ma2}
C {lab_pin.sym} 520 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch inverter, p twice the n} 790 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 370 0 0 {name=l77 lab=mb2}
C {lab_pin.sym} 730 400 0 0 {name=l78 lab=ma2}
C {lab_pin.sym} 770 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 770 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M21 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, l = 1 um} 1040 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 430 0 0 {name=l81 lab=ma2}
C {lab_pin.sym} 980 400 0 0 {name=l82 lab=mb2}
C {lab_pin.sym} 1020 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=M22 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, l = 1 um} 1290 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 370 0 0 {name=l85 lab=ma2}
C {lab_pin.sym} 1230 400 0 0 {name=l86 lab=mb2}
C {lab_pin.sym} 1270 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1270 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {transmission gate, 0.3 um} 1540 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 0 {name=l89 lab=mb2}
C {lab_pin.sym} 1480 400 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1520 430 0 0 {name=l91 lab=sa2}
C {lab_pin.sym} 1520 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 400 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transmission gate, p twice the n} 1790 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 430 0 0 {name=l93 lab=mb2}
C {lab_pin.sym} 1730 400 0 0 {name=l94 lab=clkb}
C {lab_pin.sym} 1770 370 0 0 {name=l95 lab=sa2}
C {lab_pin.sym} 1770 400 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch inverter, p twice the n} 40 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=q2n}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=sa2}
C {lab_pin.sym} 20 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch inverter, p twice the n} 290 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 570 0 0 {name=l101 lab=q2n}
C {lab_pin.sym} 230 600 0 0 {name=l102 lab=sa2}
C {lab_pin.sym} 270 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 270 600 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M27 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, l = 1 um} 540 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 630 0 0 {name=l105 lab=sa2}
C {lab_pin.sym} 480 600 0 0 {name=l106 lab=q2n}
C {lab_pin.sym} 520 570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 520 600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=M28 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, l = 1 um} 790 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 570 0 0 {name=l109 lab=sa2}
C {lab_pin.sym} 730 600 0 0 {name=l110 lab=q2n}
C {lab_pin.sym} 770 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 770 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M29 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l113 lab=d3n}
C {lab_pin.sym} 980 600 0 0 {name=l114 lab=sa2}
C {lab_pin.sym} 1020 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l116 lab=vdd}
T {d3n = !(q2 (q1 + m1 q4)): at the terminal count 0111 m1 = 0 skips 0011 (divide by 7 or 6); the q4 term brings the illegal states back} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 600 0 0 {name=M30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {d3n gate, series p 1.2 um} 1290 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 630 0 0 {name=l117 lab=p3}
C {lab_pin.sym} 1230 600 0 0 {name=l118 lab=sa1}
C {lab_pin.sym} 1270 570 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1270 600 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {d3n gate, series p 1.2 um} 1540 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 630 0 0 {name=l121 lab=d3n}
C {lab_pin.sym} 1480 600 0 0 {name=l122 lab=m1}
C {lab_pin.sym} 1520 570 0 0 {name=l123 lab=p3}
C {lab_pin.sym} 1520 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 600 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {d3n gate, series p 1.2 um} 1790 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 630 0 0 {name=l125 lab=d3n}
C {lab_pin.sym} 1730 600 0 0 {name=l126 lab=q4}
C {lab_pin.sym} 1770 570 0 0 {name=l127 lab=p3}
C {lab_pin.sym} 1770 600 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {d3n gate, n 0.6 um} 40 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=d3n}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=sa2}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=n3}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {d3n gate, n 0.6 um} 290 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 770 0 0 {name=l133 lab=n3}
C {lab_pin.sym} 230 800 0 0 {name=l134 lab=sa1}
C {lab_pin.sym} 270 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 270 800 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {d3n gate, n 0.6 um} 540 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 770 0 0 {name=l137 lab=n3}
C {lab_pin.sym} 480 800 0 0 {name=l138 lab=m1}
C {lab_pin.sym} 520 830 0 0 {name=l139 lab=k3}
C {lab_pin.sym} 520 800 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {d3n gate, n 0.6 um} 790 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 770 0 0 {name=l141 lab=k3}
C {lab_pin.sym} 730 800 0 0 {name=l142 lab=q4}
C {lab_pin.sym} 770 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 770 800 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l145 lab=d3n}
C {lab_pin.sym} 980 800 0 0 {name=l146 lab=clkb}
C {lab_pin.sym} 1020 830 0 0 {name=l147 lab=ma3}
C {lab_pin.sym} 1020 800 0 0 {name=l148 lab=vss}
T {flop 3: q3n = !q3 strong} 1040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 800 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transmission gate, p twice the n} 1290 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 830 0 0 {name=l149 lab=d3n}
C {lab_pin.sym} 1230 800 0 0 {name=l150 lab=clkd}
C {lab_pin.sym} 1270 770 0 0 {name=l151 lab=ma3}
C {lab_pin.sym} 1270 800 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=M39 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch inverter, p twice the n} 1540 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 830 0 0 {name=l153 lab=mb3}
C {lab_pin.sym} 1480 800 0 0 {name=l154 lab=ma3}
C {lab_pin.sym} 1520 770 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 800 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch inverter, p twice the n} 1790 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 770 0 0 {name=l157 lab=mb3}
C {lab_pin.sym} 1730 800 0 0 {name=l158 lab=ma3}
C {lab_pin.sym} 1770 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1770 800 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M41 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, l = 1 um} 40 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1030 0 0 {name=l161 lab=ma3}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=mb3}
C {lab_pin.sym} 20 970 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1000 0 0 {name=M42 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, l = 1 um} 290 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 970 0 0 {name=l165 lab=ma3}
C {lab_pin.sym} 230 1000 0 0 {name=l166 lab=mb3}
C {lab_pin.sym} 270 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 270 1000 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {transmission gate, 0.3 um} 540 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 970 0 0 {name=l169 lab=mb3}
C {lab_pin.sym} 480 1000 0 0 {name=l170 lab=clk}
C {lab_pin.sym} 520 1030 0 0 {name=l171 lab=sa3}
C {lab_pin.sym} 520 1000 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transmission gate, p twice the n} 790 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 1030 0 0 {name=l173 lab=mb3}
C {lab_pin.sym} 730 1000 0 0 {name=l174 lab=clkb}
C {lab_pin.sym} 770 970 0 0 {name=l175 lab=sa3}
C {lab_pin.sym} 770 1000 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch inverter, p twice the n} 1040 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1030 0 0 {name=l177 lab=q3n}
C {lab_pin.sym} 980 1000 0 0 {name=l178 lab=sa3}
C {lab_pin.sym} 1020 970 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1000 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch inverter, p twice the n} 1290 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 970 0 0 {name=l181 lab=q3n}
C {lab_pin.sym} 1230 1000 0 0 {name=l182 lab=sa3}
C {lab_pin.sym} 1270 1030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1270 1000 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=M47 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, l = 1 um} 1540 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1030 0 0 {name=l185 lab=sa3}
C {lab_pin.sym} 1480 1000 0 0 {name=l186 lab=q3n}
C {lab_pin.sym} 1520 970 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1520 1000 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1000 0 0 {name=M48 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, l = 1 um} 1790 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 970 0 0 {name=l189 lab=sa3}
C {lab_pin.sym} 1730 1000 0 0 {name=l190 lab=q3n}
C {lab_pin.sym} 1770 1030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1770 1000 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l193 lab=nor6}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=m1}
C {lab_pin.sym} 20 1170 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vdd}
T {by6 = !(m1 + m0); m is static, so minimum devices} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {by6 gate, minimum} 290 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 1230 0 0 {name=l197 lab=by6}
C {lab_pin.sym} 230 1200 0 0 {name=l198 lab=m0}
C {lab_pin.sym} 270 1170 0 0 {name=l199 lab=nor6}
C {lab_pin.sym} 270 1200 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {by6 gate, minimum} 540 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1170 0 0 {name=l201 lab=by6}
C {lab_pin.sym} 480 1200 0 0 {name=l202 lab=m1}
C {lab_pin.sym} 520 1230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1200 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {by6 gate, minimum} 790 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 1170 0 0 {name=l205 lab=by6}
C {lab_pin.sym} 730 1200 0 0 {name=l206 lab=m0}
C {lab_pin.sym} 770 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 770 1200 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M53 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l209 lab=p4}
C {lab_pin.sym} 980 1200 0 0 {name=l210 lab=q3n}
C {lab_pin.sym} 1020 1170 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l212 lab=vdd}
T {d4 = !(q3n + q1n q2 by6): at 0111 with by6 high it skips 0001 too (divide by 6); the late edge is the series nmos pull-down} 1040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1200 0 0 {name=M54 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {d4 gate, series p 1.2 um} 1290 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 1230 0 0 {name=l213 lab=d4}
C {lab_pin.sym} 1230 1200 0 0 {name=l214 lab=q1n}
C {lab_pin.sym} 1270 1170 0 0 {name=l215 lab=p4}
C {lab_pin.sym} 1270 1200 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M55 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {d4 gate, series p 1.2 um} 1540 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1230 0 0 {name=l217 lab=d4}
C {lab_pin.sym} 1480 1200 0 0 {name=l218 lab=sa2}
C {lab_pin.sym} 1520 1170 0 0 {name=l219 lab=p4}
C {lab_pin.sym} 1520 1200 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1200 0 0 {name=M56 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {d4 gate, series p 1.2 um} 1790 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 1230 0 0 {name=l221 lab=d4}
C {lab_pin.sym} 1730 1200 0 0 {name=l222 lab=by6}
C {lab_pin.sym} 1770 1170 0 0 {name=l223 lab=p4}
C {lab_pin.sym} 1770 1200 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {d4 gate, n 0.6 um} 40 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=d4}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=q3n}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1400 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {d4 gate, n 0.6 um} 290 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 1370 0 0 {name=l229 lab=d4}
C {lab_pin.sym} 230 1400 0 0 {name=l230 lab=q1n}
C {lab_pin.sym} 270 1430 0 0 {name=l231 lab=n4}
C {lab_pin.sym} 270 1400 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {d4 gate, n 0.6 um} 540 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1370 0 0 {name=l233 lab=n4}
C {lab_pin.sym} 480 1400 0 0 {name=l234 lab=sa2}
C {lab_pin.sym} 520 1430 0 0 {name=l235 lab=k4}
C {lab_pin.sym} 520 1400 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1400 0 0 {name=M60 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {d4 gate, n 0.6 um} 790 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 1370 0 0 {name=l237 lab=k4}
C {lab_pin.sym} 730 1400 0 0 {name=l238 lab=by6}
C {lab_pin.sym} 770 1430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 770 1400 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l241 lab=d4}
C {lab_pin.sym} 980 1400 0 0 {name=l242 lab=clkb}
C {lab_pin.sym} 1020 1430 0 0 {name=l243 lab=ma4}
C {lab_pin.sym} 1020 1400 0 0 {name=l244 lab=vss}
T {flop 4: q4 strong} 1040 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1400 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transmission gate, p twice the n} 1290 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 1430 0 0 {name=l245 lab=d4}
C {lab_pin.sym} 1230 1400 0 0 {name=l246 lab=clkd}
C {lab_pin.sym} 1270 1370 0 0 {name=l247 lab=ma4}
C {lab_pin.sym} 1270 1400 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=M63 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch inverter, p twice the n} 1540 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1430 0 0 {name=l249 lab=mb4}
C {lab_pin.sym} 1480 1400 0 0 {name=l250 lab=ma4}
C {lab_pin.sym} 1520 1370 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1520 1400 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1400 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch inverter, p twice the n} 1790 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 1370 0 0 {name=l253 lab=mb4}
C {lab_pin.sym} 1730 1400 0 0 {name=l254 lab=ma4}
C {lab_pin.sym} 1770 1430 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1770 1400 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M65 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, l = 1 um} 40 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1630 0 0 {name=l257 lab=ma4}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=mb4}
C {lab_pin.sym} 20 1570 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1600 0 0 {name=M66 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, l = 1 um} 290 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 1570 0 0 {name=l261 lab=ma4}
C {lab_pin.sym} 230 1600 0 0 {name=l262 lab=mb4}
C {lab_pin.sym} 270 1630 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 270 1600 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {transmission gate, 0.3 um} 540 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1570 0 0 {name=l265 lab=mb4}
C {lab_pin.sym} 480 1600 0 0 {name=l266 lab=clk}
C {lab_pin.sym} 520 1630 0 0 {name=l267 lab=sa4}
C {lab_pin.sym} 520 1600 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1600 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {transmission gate, p twice the n} 790 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 1630 0 0 {name=l269 lab=mb4}
C {lab_pin.sym} 730 1600 0 0 {name=l270 lab=clkb}
C {lab_pin.sym} 770 1570 0 0 {name=l271 lab=sa4}
C {lab_pin.sym} 770 1600 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=M69 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch inverter, p twice the n} 1040 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1630 0 0 {name=l273 lab=q4}
C {lab_pin.sym} 980 1600 0 0 {name=l274 lab=sa4}
C {lab_pin.sym} 1020 1570 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1020 1600 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1600 0 0 {name=M70 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch inverter, p twice the n} 1290 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 1570 0 0 {name=l277 lab=q4}
C {lab_pin.sym} 1230 1600 0 0 {name=l278 lab=sa4}
C {lab_pin.sym} 1270 1630 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1270 1600 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=M71 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, l = 1 um} 1540 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1630 0 0 {name=l281 lab=sa4}
C {lab_pin.sym} 1480 1600 0 0 {name=l282 lab=q4}
C {lab_pin.sym} 1520 1570 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1520 1600 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1600 0 0 {name=M72 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, l = 1 um} 1790 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 1570 0 0 {name=l285 lab=sa4}
C {lab_pin.sym} 1730 1600 0 0 {name=l286 lab=q4}
C {lab_pin.sym} 1770 1630 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1770 1600 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M73 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l289 lab=div}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=q1n}
C {lab_pin.sym} 20 1770 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l292 lab=vdd}
T {div = q1: high for four clocks at every modulus, 3.2 ns at 1.25 GHz} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1800 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {div buffer, p twice the n} 290 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 1770 0 0 {name=l293 lab=div}
C {lab_pin.sym} 230 1800 0 0 {name=l294 lab=q1n}
C {lab_pin.sym} 270 1830 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 270 1800 0 0 {name=l296 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l297 lab=clk}
C {lab_pin.sym} 0 2230 0 0 {name=l298 lab=vss}
T {wire: clk to eleven gates, 30 um at 0.2 fF/um} 40 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 2200 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
T {clkb wire, as C1} 290 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 2170 0 0 {name=l299 lab=clkb}
C {lab_pin.sym} 250 2230 0 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 2200 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
T {clkd wire, 20 um} 540 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2170 0 0 {name=l301 lab=clkd}
C {lab_pin.sym} 500 2230 0 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2200 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 750 2170 0 0 {name=l303 lab=div}
C {lab_pin.sym} 750 2230 0 0 {name=l304 lab=vss}
T {div: 20 um to the cell edge} 790 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 2170 0 0 {name=l305 lab=q1n}
C {lab_pin.sym} 1000 2230 0 0 {name=l306 lab=vss}
T {state nets across the cell: 10 um each} 1040 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 2200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
T {as C5} 1290 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1250 2170 0 0 {name=l307 lab=sa1}
C {lab_pin.sym} 1250 2230 0 0 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
T {as C5} 1540 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 2170 0 0 {name=l309 lab=sa2}
C {lab_pin.sym} 1500 2230 0 0 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 2200 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
T {as C5} 1790 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1750 2170 0 0 {name=l311 lab=q3n}
C {lab_pin.sym} 1750 2230 0 0 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 2200 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
T {as C5} 2040 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2170 0 0 {name=l313 lab=q4}
C {lab_pin.sym} 2000 2230 0 0 {name=l314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 2200 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
T {as C5} 2290 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2250 2170 0 0 {name=l315 lab=by6}
C {lab_pin.sym} 2250 2230 0 0 {name=l316 lab=vss}
