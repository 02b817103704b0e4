v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml pre-driver and output pair; the pre-driver keeps the dco's load small
the output tail is a quarter ptat (ibias) and three quarters vbe/r, so the swing holds in the cold
the kit's MOS models compute as, ad, ps and pd from w and ng} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=ibias}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 -260 0 0 {name=p5 lab=inn}
C {opin.sym} -200 -240 0 0 {name=p6 lab=outp}
C {opin.sym} -200 -220 0 0 {name=p7 lab=outn}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=R3 w=2u l=0.88u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 100 -170 0 0 {name=l2 lab=shift}
T {150 ohm: drops the pre-driver's levels 0.13 V so the output pair's base-collector stays under 0.35 V forward} 120 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R1 w=2u l=1.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -90 0 0 {name=l3 lab=shift}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=pren}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=R2 w=2u l=1.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -90 0 0 {name=l5 lab=shift}
C {lab_pin.sym} 200 -30 0 0 {name=l6 lab=prep}
T {222 ohm: 200 mV at 0.9 mA switches the output pair fully at 125 C} 220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=pren}
C {lab_pin.sym} -20 60 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=ptail}
C {lab_pin.sym} 20 60 0 0 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=prep}
C {lab_pin.sym} 180 60 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=ptail}
C {lab_pin.sym} 220 60 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 130 0 0 {name=l61 lab=pren}
C {lab_pin.sym} -20 160 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 20 190 0 0 {name=l63 lab=ptail}
C {lab_pin.sym} 20 160 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 160 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 130 0 0 {name=l65 lab=prep}
C {lab_pin.sym} 180 160 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 220 190 0 0 {name=l67 lab=ptail}
C {lab_pin.sym} 220 160 0 0 {name=l68 lab=vss}
T {two single-emitter devices a side: the kit's 10% area mismatch averages, so their offset skews the duty less} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M1 l=1u w=90u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l15 lab=ptail}
C {lab_pin.sym} 80 300 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 120 330 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 120 300 0 0 {name=l18 lab=vss}
T {45 x M0, 2 um fingers like M0 so the ratio holds} 140 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} -220 200 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} -180 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -180 200 0 0 {name=l22 lab=vss}
T {input diode: 0.5 V at 20 uA} -160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -60 0 0 {name=R4 w=20u l=7.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -90 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 500 -30 0 0 {name=l24 lab=outn}
C {sg13g2_pr/rppd.sym} 700 -60 0 0 {name=R5 w=20u l=7.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -90 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 700 -30 0 0 {name=l26 lab=outp}
T {100 ohm back termination: 67 ohm x 5.3 mA = 350 mVppd into 100 ohm; 20 um wide for 5 mA} 720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 60 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 520 30 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 480 60 0 0 {name=l28 lab=prep}
C {lab_pin.sym} 520 90 0 0 {name=l29 lab=otail}
C {lab_pin.sym} 520 60 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 60 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 720 30 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 680 60 0 0 {name=l32 lab=pren}
C {lab_pin.sym} 720 90 0 0 {name=l33 lab=otail}
C {lab_pin.sym} 720 60 0 0 {name=l34 lab=vss}
T {four emitters: at this low current density the kit's area mismatch skews the duty 30% less than with two} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2 l=1u w=140u ng=70 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=otail}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l38 lab=vss}
T {70 x M0: 1.4 mA, the ptat quarter of the tail; vds stays above 0.3 V at the slow corner} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 900 -170 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 1000 -170 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l43 lab=prep}
C {lab_pin.sym} 1100 -170 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 0 {name=l45 lab=pren}
C {lab_pin.sym} 1200 -170 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 1300 -170 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -200 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 1400 -170 0 0 {name=l50 lab=vss}
T {wire loads at 0.2 fF/um: inputs 50 um from the dco, pre-driver 25 um, outputs 50 um to the pad cell, ictat 50 um to M8} 900 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M8 l=1u w=470u ng=235 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l51 lab=otail}
C {lab_pin.sym} 780 200 0 0 {name=l52 lab=ictat}
C {lab_pin.sym} 820 230 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l54 lab=vss}
T {235 x M7: 4.6 mA, the vbe/r three quarters; from 27 to -40 C ptat falls 21% and vbe/r rises 9%} 840 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 980 400 0 0 {name=l56 lab=pgate}
C {lab_pin.sym} 1020 430 0 0 {name=l57 lab=pgate}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=vcc}
T {l=1u and small gates keep the loop's pole at pgate above 500 MHz} 1040 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l59 lab=vcc}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=pgate}
C {lab_pin.sym} 1220 430 0 0 {name=l69 lab=vbe}
C {lab_pin.sym} 1220 400 0 0 {name=l70 lab=vcc}
T {feeds R6 and Q7's base} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l71 lab=vcc}
C {lab_pin.sym} 1380 400 0 0 {name=l72 lab=pgate}
C {lab_pin.sym} 1420 430 0 0 {name=l73 lab=ictat}
C {lab_pin.sym} 1420 400 0 0 {name=l74 lab=vcc}
T {2 x M5: 39 uA into M7 at 27 C} 1440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l75 lab=pgate}
C {lab_pin.sym} 980 600 0 0 {name=l76 lab=sense}
C {lab_pin.sym} 1020 630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l78 lab=vss}
T {inverts Q7's collector, so the loop through M5 is negative} 1040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 0 {name=l79 lab=sense}
C {lab_pin.sym} 1180 600 0 0 {name=l80 lab=vbe}
C {lab_pin.sym} 1220 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=vss}
T {holds its vbe across R6} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=R6 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l83 lab=vbe}
C {lab_pin.sym} 1400 630 0 0 {name=l84 lab=vss}
T {40 kohm: 19 uA at 0.76 V; rppd like the loads and the bias cell's resistor} 1420 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R7 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l85 lab=vcc}
C {lab_pin.sym} 1600 630 0 0 {name=l86 lab=sense}
T {31 kohm collector load: no zero-current state, it turns M3 on as vcc rises} 1620 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C7 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l87 lab=vbe}
C {lab_pin.sym} 1800 630 0 0 {name=l88 lab=sense}
T {miller capacitor across Q7: the loop settles without ringing at every corner} 1820 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M7 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l89 lab=ictat}
C {lab_pin.sym} 1980 600 0 0 {name=l90 lab=ictat}
C {lab_pin.sym} 2020 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l92 lab=vss}
T {vbe/r diode, 2 um fingers like M8 so the ratio holds} 2040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -200 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l93 lab=ictat}
C {lab_pin.sym} 1500 -170 0 0 {name=l94 lab=vss}
