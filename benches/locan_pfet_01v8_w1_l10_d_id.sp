drain current of locan_pfet_01v8_w1_l10_d at the bias of P7 of the chosen core, written by locan.sizing.units (make sizing), do not edit
Xdut d g vdd vdd locan_pfet_01v8_w1_l10_d
Vdd vdd 0 {vdd}
Vg vdd g dc 0.9987
Vd vdd d dc 0.9
.option gmin=1e-15
.control
op
let id_na = -i(Vd) * 1e9
print id_na
.endc
.end
