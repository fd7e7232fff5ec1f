capacitance of each top plate of locan_mim_w25_l25_1 to its bottom plate, written by locan.primitives.benches, do not edit
Xdut t1 bot locan_mim_w25_l25_1
Vbot bot 0 dc 0 ac 1
Vt1 t1 0 dc 0 ac 0
.option gmin=1e-15
.control
ac lin 1 100000 100000
let c_t1 = 1e15 * imag(i(Vt1)) / (2 * pi * 100000)
print c_t1
.endc
.end
