drain current of locan_nfet_01v8_lvt_w1_l4_s4 at the bias of M3 of the g5v0d10v5 with 01v8_lvt study, written by locan.sizing.units (make sizing), do not edit
Xdut d g 0 0 locan_nfet_01v8_lvt_w1_l4_s4
Vd d 0 dc 0.9
Vg g 0 dc 0.5690
.option gmin=1e-15
.control
op
let id_na = -i(Vd) * 1e9
print id_na
.endc
.end
