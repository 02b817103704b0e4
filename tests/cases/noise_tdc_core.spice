* two rings named as in tdc_core, for the noise budget's port and ring parser
.subckt tdc_core vdd vss sst fst g rb a0 a1 sc0 fc0
xs0 s0 s6 sst vdd vss nand
xs1 s1 s0 vdd vss inv
xs2 s2 s1 vdd vss inv
xs3 s3 s2 vdd vss inv
xs4 s4 s3 vdd vss inv
xs5 s5 s4 vdd vss inv
xs6 s6 s5 vdd vss inv
xs10 s10 s6 vdd vss inv
xf0 f0 f6 fst vdd vss nand
xf1 f1 f0 vdd vss inv
xf2 f2 f1 vdd vss inv
xf3 f3 f2 vdd vss inv
xf4 f4 f3 vdd vss inv
xf5 f5 f4 vdd vss inv
xf6 f6 f5 vdd vss inv
xa0 a0 s3 f3 g rb vdd vss arbiter
xa1 a1 s4 f4 g rb vdd vss arbiter
xt0 sc0 s0 vdd vss inv
xt1 fc0 f0 vdd vss inv
.ends tdc_core
