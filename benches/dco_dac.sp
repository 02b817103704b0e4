dco fine dac: current into node a at every fine code of the lowest and the highest band

.param band=0

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vccdco vccdco 0 {vcc}

* bias, with the converter's input diode in place of its block
xbias vdd 0 ibdco ibdiv ibc2c ibdrv bias
xdc2c ibc2c ibc2c 0 0 sg13_lv_nmos w=2u l=1u ng=1

* codes from the 1.2 V logic, 2 kohm output resistance. the fine code is the level of vcode,
* swept in whole codes; each bit is read at the code plus a half, clear of rounding
vcode code 0 0
bu0 lu0 0 v={vdd*((band>0)+(band==0)*floor((v(code)+0.5)/128))}
bu1 lu1 0 v={vdd*((band>1)+(band==1)*floor((v(code)+0.5)/128))}
bu2 lu2 0 v={vdd*((band>2)+(band==2)*floor((v(code)+0.5)/128))}
bu3 lu3 0 v={vdd*((band>3)+(band==3)*floor((v(code)+0.5)/128))}
bu4 lu4 0 v={vdd*((band>4)+(band==4)*floor((v(code)+0.5)/128))}
bu5 lu5 0 v={vdd*((band>5)+(band==5)*floor((v(code)+0.5)/128))}
bu6 lu6 0 v={vdd*((band>6)+(band==6)*floor((v(code)+0.5)/128))}
bu7 lu7 0 v={vdd*((band>7)+(band==7)*floor((v(code)+0.5)/128))}
bu8 lu8 0 v={vdd*((band>8)+(band==8)*floor((v(code)+0.5)/128))}
bu9 lu9 0 v={vdd*((band>9)+(band==9)*floor((v(code)+0.5)/128))}
bs0 ls0 0 v={vdd*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))}
bs1 ls1 0 v={vdd*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))}
bs2 ls2 0 v={vdd*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))}
bs3 ls3 0 v={vdd*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))}
bs4 ls4 0 v={vdd*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))}
bs5 ls5 0 v={vdd*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))}
bs6 ls6 0 v={vdd*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))}
ru0 lu0 u0 2k
ru1 lu1 u1 2k
ru2 lu2 u2 2k
ru3 lu3 u3 2k
ru4 lu4 u4 2k
ru5 lu5 u5 2k
ru6 lu6 u6 2k
ru7 lu7 u7 2k
ru8 lu8 u8 2k
ru9 lu9 u9 2k
rs0 ls0 s0 2k
rs1 ls1 s1 2k
rs2 ls2 s2 2k
rs3 ls3 s3 2k
rs4 ls4 s4 2k
rs5 ls5 s5 2k
rs6 ls6 s6 2k

* at the default reltol the sweep's step onto code 128 stops short of the solution at 125 C,
* 0.8% high in the switched cell's current; a tighter tolerance lands on the operating point
.option reltol=1e-5

xdco vccdco 0 ibdco u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 s0 s1 s2 s3 s4 s5 s6 outp outn dco

* loads as in the loop: the divider with the converter's input wire, the driver into its pads
xdiv vcc 0 ibdiv outp outn qp qn div4
xqp qp 0 cparasitic C=10f
xqn qn 0 cparasitic C=10f
xdrv vcc 0 ibdrv outp outn dop don driver
xpadp dop 0 cparasitic C=180f
xpadn don 0 cparasitic C=180f
rterm dop don 100

.control
* the dac current at a code is the sum of the drain currents of the switches that steer to a
* (cells/dco.sch: m3 to m30 for u0 to u9, m33 to m51 for s0 to s6); a sweep keeps each
* operating point as the start of the next
foreach band_value 0 9
  alterparam band = $band_value
  reset
  save @n.xdco.xm3.nsg13_lv_nmos[ids] @n.xdco.xm6.nsg13_lv_nmos[ids] @n.xdco.xm9.nsg13_lv_nmos[ids] @n.xdco.xm12.nsg13_lv_nmos[ids] @n.xdco.xm15.nsg13_lv_nmos[ids] @n.xdco.xm18.nsg13_lv_nmos[ids] @n.xdco.xm21.nsg13_lv_nmos[ids] @n.xdco.xm24.nsg13_lv_nmos[ids] @n.xdco.xm27.nsg13_lv_nmos[ids] @n.xdco.xm30.nsg13_lv_nmos[ids] @n.xdco.xm33.nsg13_lv_nmos[ids] @n.xdco.xm36.nsg13_lv_nmos[ids] @n.xdco.xm39.nsg13_lv_nmos[ids] @n.xdco.xm42.nsg13_lv_nmos[ids] @n.xdco.xm45.nsg13_lv_nmos[ids] @n.xdco.xm48.nsg13_lv_nmos[ids] @n.xdco.xm51.nsg13_lv_nmos[ids] v(code)
  dc vcode 0 255 1
  let ia = @n.xdco.xm3.nsg13_lv_nmos[ids]+@n.xdco.xm6.nsg13_lv_nmos[ids]+@n.xdco.xm9.nsg13_lv_nmos[ids]+@n.xdco.xm12.nsg13_lv_nmos[ids]+@n.xdco.xm15.nsg13_lv_nmos[ids]+@n.xdco.xm18.nsg13_lv_nmos[ids]+@n.xdco.xm21.nsg13_lv_nmos[ids]+@n.xdco.xm24.nsg13_lv_nmos[ids]+@n.xdco.xm27.nsg13_lv_nmos[ids]+@n.xdco.xm30.nsg13_lv_nmos[ids]+@n.xdco.xm33.nsg13_lv_nmos[ids]+@n.xdco.xm36.nsg13_lv_nmos[ids]+@n.xdco.xm39.nsg13_lv_nmos[ids]+@n.xdco.xm42.nsg13_lv_nmos[ids]+@n.xdco.xm45.nsg13_lv_nmos[ids]+@n.xdco.xm48.nsg13_lv_nmos[ids]+@n.xdco.xm51.nsg13_lv_nmos[ids]
  wrdata dac_band{$band_value}.txt ia
end
.endc
.end
