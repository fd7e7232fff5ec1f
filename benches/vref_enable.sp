vref enable: with VDD steady, EN rises at 5 us, falls at 605 us, rises after 10 us off at 615 us,
* falls at 1215 us and rises after 100 us off at 1315 us; the run ends at 2 ms.
* The operating value is the DC solution of the same netlist with EN high (EN at its dc value,
* .nodeset on the running state), printed with its supply current; the transient starts with EN low.
* The post (locan.post.settle) takes, after each rising edge, the last time that V_REF (and the IBIAS
* current) leaves 1 % of its operating value before the next fall, and prints the slowest.
Xdut vdd 0 en vref ibias vref
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd} pwl(0 0 5u 0 5.1u {vdd} 605u {vdd} 605.1u 0 615u 0 615.1u {vdd} 1215u {vdd} 1215.1u 0 1315u 0 1315.1u {vdd})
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
meas tran a_before_edge find v(xdut.a) at=4u
wrdata settle.txt v(vref) i(vib)
.endc
.end
