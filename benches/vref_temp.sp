vref temp: V_REF from -40 to 85 C in 5 C steps, EN high
* The post (locan.post.tc) takes the box-method TC from temp.txt. At 85 C the deck prints the
* injector's off-state current and its share of the subthreshold branch current (M1).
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
save v(vref) @m.xdut.xinj.x1_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm12.xm1_1_1.msky130_fd_pr__nfet_g5v0d10v5[id]
dc temp -40 85 5
wrdata temp.txt v(vref)
let inj = abs(@m.xdut.xinj.x1_1.msky130_fd_pr__pfet_01v8_lvt[id])
let sub = abs(@m.xdut.xm12.xm1_1_1.msky130_fd_pr__nfet_g5v0d10v5[id])
let inj_off_85_pa = inj[25] * 1e12
let inj_off_share_85 = inj[25] / sub[25] * 100
let isub_85_na = sub[25] * 1e9
print inj_off_85_pa
print inj_off_share_85
print isub_85_na
.endc
.end
