end-to-end resistance of locan_res_xhigh_w1p41_l10_s6_t2_4, written by locan.primitives.benches, do not edit
Xdut r0 r1 t1 t2 b locan_res_xhigh_w1p41_l10_s6_t2_4
Vr0 r0 0 0.01
Vr1 r1 0 0
Vb b 0 0
.option gmin=1e-15
.control
op
let r_end = 0.01 / i(Vr1) / 1000
print r_end
.endc
.end
