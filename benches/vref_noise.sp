vref noise: output noise at VREF from 10 Hz to 10 kHz, EN high
* The post (locan.post.noise) fails on any density that is not positive or not a number, and
* integrates the spectrum itself for the figure, which must agree with ngspice's onoise_total.
Xdut vdd 0 vdd vref ibias vref
Vib ibias ib dc 0
Xuser ib ib 0 0 locan_nfet_01v8_w0p42_l10_s5
Vdd vdd 0 dc {vdd} ac 0
.param cload=100f
Cload vref 0 {cload}
.nodeset v(xdut.a)=0.73 v(xdut.b)=0.62 v(vref)=0.76 v(xdut.pg1)=1.15 v(xdut.pg2)=1.3 v(xdut.vcp)=0.96 v(xdut.s)=1.4 v(xdut.t)=0
.option gmin=1e-15
.control
set wr_singlescale
noise v(vref) vdd dec 50 10 10k
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
