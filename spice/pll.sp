* firmlock analog loop: every block but the logic, which drives the codes

.subckt pll vdd vcc vss ref_in ref_clk div u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6
+ m0 m1 lim0 lim1 lim2 lim3 lim4 cal win arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8 arb9 arb10
+ arb11 arb12 arb13 lap0 lap1 lap2 lap3 lap4 done sat_hi sat_lo cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7
+ cs8 cs9 cs10 cs11 cs12 cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 cf12 dco_p dco_n
+ clk_outp clk_outn

xbias vdd vss ib_dco ib_div ib_c2c ib_drv bias

* reference and phase detector
xrefrx vdd vss ref_in ref_clk refrx
xtdc vdd vss ref_clk div lim0 lim1 lim2 lim3 lim4 cal win arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7
+ arb8 arb9 arb10 arb11 arb12 arb13 lap0 lap1 lap2 lap3 lap4 done sat_hi sat_lo cs0 cs1 cs2 cs3
+ cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 cf12 tdc

* oscillator, feedback divider and output
xdco vcc vss ib_dco u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 dco_p dco_n dco
xdiv4 vcc vss ib_div dco_p dco_n div4_p div4_n div4
xc2c vcc vdd vss ib_c2c div4_p div4_n div4_clk cml2cmos
xdiv678 vdd vss div4_clk m0 m1 div div678
xdriver vcc vss ib_drv dco_p dco_n clk_outp clk_outn driver

* wires between the blocks, at about 0.2 fF/um: the DCO's outputs run about 60 um to the
* divider and the driver, the divider chain and REF about 40 um, DIV about 60 um to the TDC
xwdp dco_p vss cparasitic C=12f
xwdn dco_n vss cparasitic C=12f
xw4p div4_p vss cparasitic C=8f
xw4n div4_n vss cparasitic C=8f
xw4c div4_clk vss cparasitic C=8f
xwdiv div vss cparasitic C=12f
xwref ref_clk vss cparasitic C=8f
.ends pll
