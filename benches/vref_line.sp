vref line: V_REF over VDD from 1.4 to 1.95 V in 50 mV steps, EN tied to VDD
* The post (locan.post.line) takes max minus min of V_REF over the span, over V_REF at 1.8 V and 0.55 V.
Xdut vdd 0 vdd vref ibias vref
Vdd vdd 0 dc {vdd}
Vib ibias ib dc 0
Xuser ib ib 0 0 locan_nfet_01v8_w0p42_l10_s5
.param cload=100f
Cload vref 0 {cload}
.nodeset v(xdut.a)=0.73 v(xdut.b)=0.62 v(vref)=0.76 v(xdut.pg1)=1.15 v(xdut.pg2)=1.3 v(xdut.vcp)=0.96 v(xdut.s)=1.4 v(xdut.t)=0
.option gmin=1e-15
.control
set wr_singlescale
dc Vdd 1.4 1.95 0.05
wrdata line.txt v(vref)
.endc
.end
