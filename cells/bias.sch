v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak-inversion beta multiplier: I*R = n*kT/q*ln 8, so a consumer's swing I*R_load is PTAT
the kit's MOS models compute as, ad, ps and pd from w and ng} -200 -340 0 0 0.3 0.3 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -220 0 0 {name=p3 lab=ib_dco}
C {opin.sym} -200 -200 0 0 {name=p4 lab=ib_div}
C {opin.sym} -200 -180 0 0 {name=p5 lab=ib_c2c}
C {opin.sym} -200 -160 0 0 {name=p6 lab=ib_drv}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {core mirror, 5 uA; l=2u for output resistance} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vp}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {diode, same as M3} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=vn}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {unit; w/l=40 keeps 5 uA in weak inversion (gm/id near 28)} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=1u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=vr}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {K=8 units: 76 mV across R1 at 27 C} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R1 w=1u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l17 lab=vr}
C {lab_pin.sym} 600 230 0 0 {name=l18 lab=vss}
T {rppd like the consumers' loads; 15 kohm sets 5 uA} 620 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M5 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l20 lab=vp}
C {lab_pin.sym} 20 -470 0 0 {name=l21 lab=ib_dco}
C {lab_pin.sym} 20 -500 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M6 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l24 lab=vp}
C {lab_pin.sym} 220 -470 0 0 {name=l25 lab=ib_div}
C {lab_pin.sym} 220 -500 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M7 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 380 -500 0 0 {name=l28 lab=vp}
C {lab_pin.sym} 420 -470 0 0 {name=l29 lab=ib_c2c}
C {lab_pin.sym} 420 -500 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=M8 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l32 lab=vp}
C {lab_pin.sym} 620 -470 0 0 {name=l33 lab=ib_drv}
C {lab_pin.sym} 620 -500 0 0 {name=l34 lab=vdd}
T {outputs: 4 x M4 gives 20 uA each; vsd stays above 0.34 V with the port at 0.8 V and vdd at 1.14 V} 0 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=start}
C {lab_pin.sym} 20 400 0 0 {name=l38 lab=vdd}
T {start-up pull-up, under 1 uA} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M10 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l39 lab=start}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=vn}
C {lab_pin.sym} 320 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l42 lab=vss}
T {sinks several times M9's current once vn is up} 340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l43 lab=vp}
C {lab_pin.sym} 580 400 0 0 {name=l44 lab=start}
C {lab_pin.sym} 620 430 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l46 lab=vss}
T {pulls vp down while the core is off; gate near 0 V when running} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l47 lab=vp}
C {lab_pin.sym} 900 30 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l49 lab=vn}
C {lab_pin.sym} 1000 30 0 0 {name=l50 lab=vss}
T {wire loads at 0.2 fF/um: vp 50 um, vn 25 um, each output 200 um to its consumer} 900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -400 0 0 {name=C3 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l51 lab=ib_dco}
C {lab_pin.sym} 900 -370 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=C4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l53 lab=ib_div}
C {lab_pin.sym} 1000 -370 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -400 0 0 {name=C5 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=l55 lab=ib_c2c}
C {lab_pin.sym} 1100 -370 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -400 0 0 {name=C6 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l57 lab=ib_drv}
C {lab_pin.sym} 1200 -370 0 0 {name=l58 lab=vss}
