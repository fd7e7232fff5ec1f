vref startup: VDD ramps from 0 to {vdd} in 10 us with EN tied to VDD
* The operating value is the DC solution of the same netlist (VDD at its dc value, .nodeset on the
* running state), printed with its supply current; the transient starts from VDD = 0. The post
* (locan.post.settle) takes the last time that V_REF leaves 1 % of that value in the 2 ms window.
Xdut vdd 0 vdd vref ibias vref
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vib ibias ib dc 0
Xuser ib ib 0 0 locan_nfet_01v8_w0p42_l10_s5
.param cload=100f
Cload vref 0 {cload}
.nodeset v(xdut.a)=0.73 v(xdut.b)=0.62 v(vref)=0.76 v(xdut.pg1)=1.15 v(xdut.pg2)=1.3 v(xdut.vcp)=0.96 v(xdut.s)=1.4 v(xdut.t)=0
.option gmin=1e-15 method=gear
.control
set wr_singlescale
op
let vref_op = v(vref)
let idd_op = -i(vdd)
let ibias_op = i(vib)
print vref_op
print idd_op
print ibias_op
tran 1u 2m 0 2u
wrdata settle.txt v(vref) i(vib)
.endc
.end
