vref op: supply current of the reference at its operating point, EN high
* The block runs from {vdd} with EN tied to VDD, {cload} on VREF and IBIAS into a diode of the
* saturation unit, as the next block's bias input. .nodeset puts the solver on the running state.
* It also prints the current of the start-up sense branch (XQ1, the PG1 sense) and of the injector
* (XINJ, whose switch is open while the core runs), each in pA, and the injector's share of the
* M1 current in %.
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
let idd = -i(vdd) * 1e9
let sense_pa = abs(@m.xdut.xq1.x1_1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e12
let injector_pa = abs(@m.xdut.xinj.x1_1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e12
let injector_share = abs(@m.xdut.xinj.x1_1.msky130_fd_pr__pfet_01v8_lvt[id]) / abs(@m.xdut.xm12.xm1_1_1.msky130_fd_pr__nfet_g5v0d10v5[id]) * 100
let ibias = i(vib) * 1e9
let vref_v = v(vref)
print idd
print ibias
print vref_v
print sense_pa
print injector_pa
print injector_share
.endc
.end
