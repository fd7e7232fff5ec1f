vref compliance: IBIAS into a voltage source swept from 0.5 V to VDD
* The post (locan.post.compliance) prints the highest load voltage up to which IBIAS stays within
* 1 % of its value at 0.5 V.
Xdut vdd 0 vdd vref ibias vref
Vload ibias 0 dc 0.5
Vdd vdd 0 dc {vdd}
.param cload=100f
Cload vref 0 {cload}
.nodeset v(xdut.a)=0.73 v(xdut.b)=0.62 v(vref)=0.76 v(xdut.pg1)=1.15 v(xdut.pg2)=1.3 v(xdut.vcp)=0.96 v(xdut.s)=1.4 v(xdut.t)=0
.option gmin=1e-15
.control
set wr_singlescale
op
let vtop = v(vdd)
dc Vload 0.5 $&vtop 0.01
let iload = i(vload)
wrdata compliance.txt iload
.endc
.end
