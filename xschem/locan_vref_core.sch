v {xschem version=3.4.7 file_version=1.2
* written by xschem/make_core.py from design/vref.toml, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=IBIAS sim_pinnumber=4}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=A sim_pinnumber=5}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=B sim_pinnumber=6}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=PG1 sim_pinnumber=7}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=PG2 sim_pinnumber=8}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VCP sim_pinnumber=9}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=D2 sim_pinnumber=10}
C {locan_pair_nfet_g5v0d10v5_w2p8_l8_n8_d.sym} 0 0 0 0 {name=XM12 embed=true}
[
v {xschem version=3.4.7 file_version=1.2
* locan_pair_nfet_g5v0d10v5_w2p8_l8_n8_d: written by locan.primitives.symbol from spice/locan_pair_nfet_g5v0d10v5_w2p8_l8_n8_d.spice, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist locan_pair_nfet_g5v0d10v5_w2p8_l8_n8_d"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D1 dir=inout sim_pinnumber=1}
T {D1} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G1 dir=inout sim_pinnumber=2}
T {G1} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=D2 dir=inout sim_pinnumber=3}
T {D2} -55 34 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=G2 dir=inout sim_pinnumber=4}
T {G2} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=S dir=inout sim_pinnumber=5}
T {S} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=B dir=inout sim_pinnumber=6}
T {B} 55 34 0 1 0.2 0.2 {}
T {locan_pair_nfet_g5v0d10v5_w2p8_l8_n8_d} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 65 0 0 0.2 0.2 {}
]
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 lab=D2}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 lab=B}
C {devices/lab_pin.sym} 80 20 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 80 40 0 1 {name=l6 lab=VSS}
C {locan_pair_nfet_01v8_w0p42_l10_s5_n2.sym} 400 0 0 0 {name=XM34 embed=true}
[
v {xschem version=3.4.7 file_version=1.2
* locan_pair_nfet_01v8_w0p42_l10_s5_n2: written by locan.primitives.symbol from spice/locan_pair_nfet_01v8_w0p42_l10_s5_n2.spice, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist locan_pair_nfet_01v8_w0p42_l10_s5_n2"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D1 dir=inout sim_pinnumber=1}
T {D1} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G1 dir=inout sim_pinnumber=2}
T {G1} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=D2 dir=inout sim_pinnumber=3}
T {D2} -55 34 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=G2 dir=inout sim_pinnumber=4}
T {G2} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=S dir=inout sim_pinnumber=5}
T {S} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=B dir=inout sim_pinnumber=6}
T {B} 55 34 0 1 0.2 0.2 {}
T {locan_pair_nfet_01v8_w0p42_l10_s5_n2} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 65 0 0 0.2 0.2 {}
]
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=D3}
C {devices/lab_pin.sym} 320 20 0 0 {name=l8 lab=A}
C {devices/lab_pin.sym} 320 40 0 0 {name=l9 lab=B}
C {devices/lab_pin.sym} 480 0 0 1 {name=l10 lab=B}
C {devices/lab_pin.sym} 480 20 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 480 40 0 1 {name=l12 lab=VSS}
C {locan_nfet_01v8_lvt_w1_l1.sym} 0 200 0 0 {name=XC2 embed=true}
[
v {xschem version=3.4.7 file_version=1.2
* locan_nfet_01v8_lvt_w1_l1: written by locan.primitives.symbol from spice/locan_nfet_01v8_lvt_w1_l1.spice, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist locan_nfet_01v8_lvt_w1_l1"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=inout sim_pinnumber=1}
T {D} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G dir=inout sim_pinnumber=2}
T {G} -55 14 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=S dir=inout sim_pinnumber=3}
T {S} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout sim_pinnumber=4}
T {B} 55 14 0 1 0.2 0.2 {}
T {locan_nfet_01v8_lvt_w1_l1} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
]
C {devices/lab_pin.sym} -80 200 0 0 {name=l13 lab=PG1}
C {devices/lab_pin.sym} -80 220 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 80 200 0 1 {name=l15 lab=D2}
C {devices/lab_pin.sym} 80 220 0 1 {name=l16 lab=VSS}
C {locan_nfet_01v8_lvt_w4_l1.sym} 400 200 0 0 {name=XC3 embed=true}
[
v {xschem version=3.4.7 file_version=1.2
* locan_nfet_01v8_lvt_w4_l1: written by locan.primitives.symbol from spice/locan_nfet_01v8_lvt_w4_l1.spice, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist locan_nfet_01v8_lvt_w4_l1"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=inout sim_pinnumber=1}
T {D} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G dir=inout sim_pinnumber=2}
T {G} -55 14 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=S dir=inout sim_pinnumber=3}
T {S} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout sim_pinnumber=4}
T {B} 55 14 0 1 0.2 0.2 {}
T {locan_nfet_01v8_lvt_w4_l1} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
]
C {devices/lab_pin.sym} 320 200 0 0 {name=l17 lab=PG2}
C {devices/lab_pin.sym} 320 220 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 480 200 0 1 {name=l19 lab=D3}
C {devices/lab_pin.sym} 480 220 0 1 {name=l20 lab=VSS}
C {locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_11.sym} 0 400 0 0 {name=XPS embed=true}
[
v {xschem version=3.4.7 file_version=1.2
* locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_11: written by locan.primitives.symbol from spice/locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_11.spice, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_11"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout sim_pinnumber=1}
T {G} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D1 dir=inout sim_pinnumber=2}
T {D1} -55 14 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=S dir=inout sim_pinnumber=3}
T {S} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout sim_pinnumber=4}
T {B} 55 14 0 1 0.2 0.2 {}
T {locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_11} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
]
C {devices/lab_pin.sym} -80 400 0 0 {name=l21 lab=PG1}
C {devices/lab_pin.sym} -80 420 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 80 400 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 80 420 0 1 {name=l24 lab=VDD}
C {locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_84102_c.sym} 400 400 0 0 {name=XPT embed=true}
[
v {xschem version=3.4.7 file_version=1.2
* locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_84102_c: written by locan.primitives.symbol from spice/locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_84102_c.spice, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_84102_c"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout sim_pinnumber=1}
T {G} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D1 dir=inout sim_pinnumber=2}
T {D1} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=D2 dir=inout sim_pinnumber=3}
T {D2} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=D3 dir=inout sim_pinnumber=4}
T {D3} -55 54 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=GC dir=inout sim_pinnumber=5}
T {GC} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=S dir=inout sim_pinnumber=6}
T {S} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=B dir=inout sim_pinnumber=7}
T {B} 55 34 0 1 0.2 0.2 {}
T {locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_84102_c} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 85 0 0 0.2 0.2 {}
]
C {devices/lab_pin.sym} 320 400 0 0 {name=l25 lab=PG2}
C {devices/lab_pin.sym} 320 420 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 320 440 0 0 {name=l27 lab=VREF}
C {devices/lab_pin.sym} 320 460 0 0 {name=l28 lab=IBIAS}
C {devices/lab_pin.sym} 480 400 0 1 {name=l29 lab=VCP}
C {devices/lab_pin.sym} 480 420 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 480 440 0 1 {name=l31 lab=VDD}
C {locan_pfet_01v8_lvt_w0p42_l20_s32.sym} 0 600 0 0 {name=XPB embed=true}
[
v {xschem version=3.4.7 file_version=1.2
* locan_pfet_01v8_lvt_w0p42_l20_s32: written by locan.primitives.symbol from spice/locan_pfet_01v8_lvt_w0p42_l20_s32.spice, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist locan_pfet_01v8_lvt_w0p42_l20_s32"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=inout sim_pinnumber=1}
T {D} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G dir=inout sim_pinnumber=2}
T {G} -55 14 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=S dir=inout sim_pinnumber=3}
T {S} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout sim_pinnumber=4}
T {B} 55 14 0 1 0.2 0.2 {}
T {locan_pfet_01v8_lvt_w0p42_l20_s32} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
]
C {devices/lab_pin.sym} -80 600 0 0 {name=l32 lab=VCP}
C {devices/lab_pin.sym} -80 620 0 0 {name=l33 lab=VCP}
C {devices/lab_pin.sym} 80 600 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 80 620 0 1 {name=l35 lab=VDD}
C {locan_nfet_01v8_w0p42_l10_s20.sym} 400 600 0 0 {name=XMB embed=true}
[
v {xschem version=3.4.7 file_version=1.2
* locan_nfet_01v8_w0p42_l10_s20: written by locan.primitives.symbol from spice/locan_nfet_01v8_w0p42_l10_s20.spice, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist locan_nfet_01v8_w0p42_l10_s20"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=inout sim_pinnumber=1}
T {D} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G dir=inout sim_pinnumber=2}
T {G} -55 14 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=S dir=inout sim_pinnumber=3}
T {S} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout sim_pinnumber=4}
T {B} 55 14 0 1 0.2 0.2 {}
T {locan_nfet_01v8_w0p42_l10_s20} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
]
C {devices/lab_pin.sym} 320 600 0 0 {name=l36 lab=VCP}
C {devices/lab_pin.sym} 320 620 0 0 {name=l37 lab=B}
C {devices/lab_pin.sym} 480 600 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 480 620 0 1 {name=l39 lab=VSS}
C {locan_mim_w17_l17_1.sym} 0 800 0 0 {name=XCD2 embed=true}
[
v {xschem version=3.4.7 file_version=1.2
* locan_mim_w17_l17_1: written by locan.primitives.symbol from spice/locan_mim_w17_l17_1.spice, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist locan_mim_w17_l17_1"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 20 {}
L 4 60 20 -60 20 {}
L 4 -60 20 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=T1 dir=inout sim_pinnumber=1}
T {T1} -55 -6 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=BOT dir=inout sim_pinnumber=2}
T {BOT} 55 -6 0 1 0.2 0.2 {}
T {locan_mim_w17_l17_1} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 25 0 0 0.2 0.2 {}
]
C {devices/lab_pin.sym} -80 800 0 0 {name=l40 lab=D2}
C {devices/lab_pin.sym} 80 800 0 1 {name=l41 lab=VSS}
C {locan_nfet_01v8_w0p42_l10_s5.sym} 400 800 0 0 {name=XM9_1 embed=true}
[
v {xschem version=3.4.7 file_version=1.2
* locan_nfet_01v8_w0p42_l10_s5: written by locan.primitives.symbol from spice/locan_nfet_01v8_w0p42_l10_s5.spice, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist locan_nfet_01v8_w0p42_l10_s5"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=inout sim_pinnumber=1}
T {D} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G dir=inout sim_pinnumber=2}
T {G} -55 14 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=S dir=inout sim_pinnumber=3}
T {S} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout sim_pinnumber=4}
T {B} 55 14 0 1 0.2 0.2 {}
T {locan_nfet_01v8_w0p42_l10_s5} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
]
C {devices/lab_pin.sym} 320 800 0 0 {name=l42 lab=VREF}
C {devices/lab_pin.sym} 320 820 0 0 {name=l43 lab=VREF}
C {devices/lab_pin.sym} 480 800 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 480 820 0 1 {name=l45 lab=VSS}
