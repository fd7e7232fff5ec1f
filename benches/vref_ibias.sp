vref ibias: IBIAS into a diode-connected nFET of the saturation unit, the kind of load that the next
* block puts on it; the deck prints that current in nA.
Xdut vdd 0 vdd vref ibias vref
Vib ibias ib dc 0
Xuser ib ib 0 0 locan_nfet_01v8_w0p42_l10_s5
Vdd vdd 0 dc {vdd}
.param cload=100f
Cload vref 0 {cload}
.nodeset v(xdut.a)=0.73 v(xdut.b)=0.62 v(vref)=0.76 v(xdut.pg1)=1.15 v(xdut.pg2)=1.3 v(xdut.vcp)=0.96 v(xdut.s)=1.4 v(xdut.t)=0
.option gmin=1e-15
.control
op
let i_out = i(vib) * 1e9
print i_out
.endc
.end
