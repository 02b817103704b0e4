v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inputs ac-coupled onto an nmos pair whose gates sit at the ibias diode's voltage: CML levels near vcc never reach an lv gate
the pair has no tail, so with square-law devices its total current stays near constant while the clock steers it; the pmos mirror
turns the difference into one slewing node, and two inverters square it for the counter
no device sits on vcc: the coupling capacitors take the CML levels, and the port stays for the block's fixed pin list
the kit's MOS models compute as, ad, ps and pd from w and ng} -200 -440 0 0 0.3 0.3 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=ibias}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=inp}
C {ipin.sym} -200 -280 0 0 {name=p6 lab=inn}
C {opin.sym} -200 -260 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ibias diode, 20 uA; the pair is four times its width, so about 80 uA a side at rest} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=R1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 250 30 0 0 {name=l6 lab=gp}
T {gate bias, 20 kohm: with C1 a 100 MHz corner, far below 475 MHz} 290 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -30 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 450 30 0 0 {name=l8 lab=gn}
T {same as R1} 490 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 0 0 0 {name=C1 model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 650 -30 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 650 30 0 0 {name=l10 lab=gp}
T {80 fF against 8 fF of gate: 90% of the divider swing reaches the pair} 690 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 0 0 0 {name=C2 model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 850 -30 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 850 30 0 0 {name=l12 lab=gn}
T {same as C1} 890 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
T {pair: 4 um, sources at vss; the swing of 250 mV turns a side nearly off} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, as M2} 290 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 270 0 0 {name=l17 lab=slew}
C {lab_pin.sym} 230 300 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 270 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 270 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 520 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 520 300 0 0 {name=l24 lab=vdd}
T {mirror, 4 um: under 5 ps of extra delay on the mirrored edge} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror, as M4} 790 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 330 0 0 {name=l25 lab=slew}
C {lab_pin.sym} 730 300 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 770 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 770 300 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=square}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=slew}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=vss}
T {threshold set low (n 1.4 um against p 2 um): centres the duty over corners} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos of the inverter} 290 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 630 0 0 {name=l33 lab=square}
C {lab_pin.sym} 230 600 0 0 {name=l34 lab=slew}
C {lab_pin.sym} 270 570 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 270 600 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l37 lab=out}
C {lab_pin.sym} 480 600 0 0 {name=l38 lab=square}
C {lab_pin.sym} 520 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l40 lab=vss}
T {output inverter for the counter clock, about 20 fF} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos twice the nmos} 790 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 630 0 0 {name=l41 lab=out}
C {lab_pin.sym} 730 600 0 0 {name=l42 lab=square}
C {lab_pin.sym} 770 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 770 600 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l45 lab=inp}
C {lab_pin.sym} 0 930 0 0 {name=l46 lab=vss}
T {input wires from div4: 50 um each at 0.2 fF/um} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 900 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
T {as C3} 290 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 870 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 250 930 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 900 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l49 lab=slew}
C {lab_pin.sym} 500 930 0 0 {name=l50 lab=vss}
T {slew node: 5 um} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 900 0 0 {name=C6 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 750 870 0 0 {name=l51 lab=out}
C {lab_pin.sym} 750 930 0 0 {name=l52 lab=vss}
T {output wire to div678: 30 um} 790 850 0 0 0.2 0.2 {}
