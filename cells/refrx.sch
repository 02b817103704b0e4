v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=ref_in}
C {opin.sym} -300 -140 0 0 {name=p4 lab=ref_clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=p5 lab=ref_in}
C {lab_pin.sym} -20 60 0 0 {name=p6 lab=ref_in}
C {lab_pin.sym} 20 -90 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=p8 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=p9 lab=mid}
C {lab_pin.sym} 20 30 0 0 {name=p10 lab=mid}
C {lab_pin.sym} 20 60 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=p12 lab=vss}
T {small input stage: about 2 fF on the pad line, switching point near mid-rail} -60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 0 {name=p13 lab=mid}
C {lab_pin.sym} 220 60 0 0 {name=p14 lab=mid}
C {lab_pin.sym} 260 -90 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} 260 -60 0 0 {name=p16 lab=vdd}
C {lab_pin.sym} 260 -30 0 0 {name=p17 lab=ref_clk}
C {lab_pin.sym} 260 30 0 0 {name=p18 lab=ref_clk}
C {lab_pin.sym} 260 60 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 260 90 0 0 {name=p20 lab=vss}
T {output stage twice the input: edges near 30 ps into the start capture and the logic clock} 180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=p21 lab=mid}
C {lab_pin.sym} 120 30 0 0 {name=p22 lab=vss}
T {mid wire, 5 um at 0.2 fF/um} 80 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 0 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=p23 lab=ref_clk}
C {lab_pin.sym} 360 30 0 0 {name=p24 lab=vss}
T {ref_clk wire to the tdc, 20 um at 0.2 fF/um} 320 120 0 0 0.2 0.2 {}
T {junction areas: the kit's models compute as, ad, ps and pd from w and ng} -300 200 0 0 0.2 0.2 {}
