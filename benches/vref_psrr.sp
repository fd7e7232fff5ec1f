vref psrr: V_REF over a small signal on VDD at 100 Hz, no filter capacitor, EN tied to VDD
Xdut vdd 0 vdd vref ibias vref
Vdd vdd 0 dc {vdd} ac 1
Vib ibias ib dc 0
Xuser ib ib 0 0 locan_nfet_01v8_w0p42_l10_s5
.param cload=100f
Cload vref 0 {cload}
.nodeset v(xdut.a)=0.73 v(xdut.b)=0.62 v(vref)=0.76 v(xdut.pg1)=1.15 v(xdut.pg2)=1.3 v(xdut.vcp)=0.96 v(xdut.s)=1.4 v(xdut.t)=0
.option gmin=1e-15
.control
ac dec 20 10 10k
meas ac psrr_100hz find vdb(vref) at=100
.endc
.end
