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
C {locan_pair_nfet_g5v0d10v5_w2p8_l8_n8_d.sym} 0 0 0 0 {name=XM12}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 lab=D2}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 lab=B}
C {devices/lab_pin.sym} 80 20 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 80 40 0 1 {name=l6 lab=VSS}
C {locan_pair_nfet_01v8_w0p42_l10_s5_n2.sym} 400 0 0 0 {name=XM34}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=D3}
C {devices/lab_pin.sym} 320 20 0 0 {name=l8 lab=A}
C {devices/lab_pin.sym} 320 40 0 0 {name=l9 lab=B}
C {devices/lab_pin.sym} 480 0 0 1 {name=l10 lab=B}
C {devices/lab_pin.sym} 480 20 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 480 40 0 1 {name=l12 lab=VSS}
C {locan_nfet_01v8_lvt_w1_l1.sym} 0 200 0 0 {name=XC2}
C {devices/lab_pin.sym} -80 200 0 0 {name=l13 lab=PG1}
C {devices/lab_pin.sym} -80 220 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 80 200 0 1 {name=l15 lab=D2}
C {devices/lab_pin.sym} 80 220 0 1 {name=l16 lab=VSS}
C {locan_nfet_01v8_lvt_w4_l1.sym} 400 200 0 0 {name=XC3}
C {devices/lab_pin.sym} 320 200 0 0 {name=l17 lab=PG2}
C {devices/lab_pin.sym} 320 220 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 480 200 0 1 {name=l19 lab=D3}
C {devices/lab_pin.sym} 480 220 0 1 {name=l20 lab=VSS}
C {locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_11.sym} 0 400 0 0 {name=XPS}
C {devices/lab_pin.sym} -80 400 0 0 {name=l21 lab=PG1}
C {devices/lab_pin.sym} -80 420 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 80 400 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 80 420 0 1 {name=l24 lab=VDD}
C {locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_84102_c.sym} 400 400 0 0 {name=XPT}
C {devices/lab_pin.sym} 320 400 0 0 {name=l25 lab=PG2}
C {devices/lab_pin.sym} 320 420 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 320 440 0 0 {name=l27 lab=VREF}
C {devices/lab_pin.sym} 320 460 0 0 {name=l28 lab=IBIAS}
C {devices/lab_pin.sym} 480 400 0 1 {name=l29 lab=VCP}
C {devices/lab_pin.sym} 480 420 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 480 440 0 1 {name=l31 lab=VDD}
C {locan_pfet_01v8_lvt_w0p42_l20_s32.sym} 0 600 0 0 {name=XPB}
C {devices/lab_pin.sym} -80 600 0 0 {name=l32 lab=VCP}
C {devices/lab_pin.sym} -80 620 0 0 {name=l33 lab=VCP}
C {devices/lab_pin.sym} 80 600 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 80 620 0 1 {name=l35 lab=VDD}
C {locan_nfet_01v8_w0p42_l10_s20.sym} 400 600 0 0 {name=XMB}
C {devices/lab_pin.sym} 320 600 0 0 {name=l36 lab=VCP}
C {devices/lab_pin.sym} 320 620 0 0 {name=l37 lab=B}
C {devices/lab_pin.sym} 480 600 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 480 620 0 1 {name=l39 lab=VSS}
C {locan_mim_w17_l17_1.sym} 0 800 0 0 {name=XCD2}
C {devices/lab_pin.sym} -80 800 0 0 {name=l40 lab=D2}
C {devices/lab_pin.sym} 80 800 0 1 {name=l41 lab=VSS}
C {locan_nfet_01v8_w0p42_l10_s5.sym} 400 800 0 0 {name=XM9_1}
C {devices/lab_pin.sym} 320 800 0 0 {name=l42 lab=VREF}
C {devices/lab_pin.sym} 320 820 0 0 {name=l43 lab=VREF}
C {devices/lab_pin.sym} 480 800 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 480 820 0 1 {name=l45 lab=VSS}
