capacitance of each top plate of locan_mim_w1_l3p46_114_d to its bottom plate, written by locan.primitives.benches, do not edit
Xdut t1 t2 t3 bot locan_mim_w1_l3p46_114_d
Vbot bot 0 dc 0 ac 1
Vt1 t1 0 dc 0 ac 0
Vt2 t2 0 dc 0 ac 0
Vt3 t3 0 dc 0 ac 0
.option gmin=1e-15
.control
ac lin 1 100000 100000
let c_t1 = 1e15 * imag(i(Vt1)) / (2 * pi * 100000)
let c_t2 = 1e15 * imag(i(Vt2)) / (2 * pi * 100000)
let c_t3 = 1e15 * imag(i(Vt3)) / (2 * pi * 100000)
let ratio_t2 = c_t2 / c_t1
let ratio_t3 = c_t3 / c_t1
print c_t1
print c_t2
print c_t3
print ratio_t2
print ratio_t3
.endc
.end
