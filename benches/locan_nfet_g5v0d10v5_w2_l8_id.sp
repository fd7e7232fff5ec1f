drain current of locan_nfet_g5v0d10v5_w2_l8 at the bias of M1 of the chosen core, written by locan.sizing.units (make sizing), do not edit
Xdut d g 0 0 locan_nfet_g5v0d10v5_w2_l8
Vd d 0 dc 0.9
Vg g 0 dc 0.7425
.option gmin=1e-15
.control
op
let id_na = -i(Vd) * 1e9
print id_na
.endc
.end
