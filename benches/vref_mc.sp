vref mc: V_REF at the operating point of one mismatch sample, EN high
* The block runs from {vdd} with EN tied to VDD, {cload} on VREF and IBIAS into a diode of the
* saturation unit, as the next block's bias input. .nodeset puts the solver on the running state.
* signoff runs it once for each sample with its own seed; the spread row takes sigma over mean of
* vref. It also prints the subthreshold branch current (M1) in nA and the injector's share of it
* in %, for the start-up release check.
Xdut vdd 0 vdd vref ibias vref
Vib ibias ib dc 0
Xuser ib ib 0 0 locan_nfet_01v8_w0p42_l10_s5
Vdd vdd 0 dc {vdd}
.param cload=100f
Cload vref 0 {cload}
.nodeset v(xdut.a)=0.73 v(xdut.b)=0.62 v(vref)=0.76 v(xdut.pg1)=1.15 v(xdut.pg2)=1.3 v(xdut.vcp)=0.96 v(xdut.s)=1.4 v(xdut.t)=0
.option gmin=1e-15
.control
save all @m.xdut.xinj.x1_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xq1.x1_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm12.xm1_1_1.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let vref = v(vref)
let isub_na = abs(@m.xdut.xm12.xm1_1_1.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9
let injector_share = abs(@m.xdut.xinj.x1_1.msky130_fd_pr__pfet_01v8_lvt[id]) / abs(@m.xdut.xm12.xm1_1_1.msky130_fd_pr__nfet_g5v0d10v5[id]) * 100
print vref
print isub_na
print injector_share
.endc
.end
