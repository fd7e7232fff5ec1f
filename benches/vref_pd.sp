vref pd: supply current with EN low
Xdut vdd 0 0 vref ibias vref
Vdd vdd 0 dc {vdd}
Vib ibias ib dc 0
Xuser ib ib 0 0 locan_nfet_01v8_w0p42_l10_s5
.param cload=100f
Cload vref 0 {cload}
.option gmin=1e-15
.control
op
let idd = -i(vdd) * 1e9
let vref_off = v(vref)
print idd
print vref_off
.endc
.end
