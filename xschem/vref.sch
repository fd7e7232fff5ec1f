v {xschem version=3.4.7 file_version=1.2
* written by xschem/make_vref.py from design/vref.toml, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=EN sim_pinnumber=3}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VREF sim_pinnumber=4}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=IBIAS sim_pinnumber=5}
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
T {EN inverter} -60 920 0 0 0.2 0.2 {}
C {locan_pfet_01v8_w0p42_l0p15.sym} 0 1000 0 0 {name=XIE_P}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l46 lab=ENB}
C {devices/lab_pin.sym} -80 1020 0 0 {name=l47 lab=EN}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 80 1020 0 1 {name=l49 lab=VDD}
T {EN inverter} 340 920 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l0p15.sym} 400 1000 0 0 {name=XIE_N}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l50 lab=ENB}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l51 lab=EN}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 480 1020 0 1 {name=l53 lab=VSS}
T {EN low pulls PG1 to VDD} -60 1120 0 0 0.2 0.2 {}
C {locan_pfet_01v8_w0p42_l1.sym} 0 1200 0 0 {name=XSPG1}
C {devices/lab_pin.sym} -80 1200 0 0 {name=l54 lab=PG1}
C {devices/lab_pin.sym} -80 1220 0 0 {name=l55 lab=EN}
C {devices/lab_pin.sym} 80 1200 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 80 1220 0 1 {name=l57 lab=VDD}
T {EN low pulls PG2 to VDD} 340 1120 0 0 0.2 0.2 {}
C {locan_pfet_01v8_w0p42_l1.sym} 400 1200 0 0 {name=XSPG2}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l58 lab=PG2}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l59 lab=EN}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 480 1220 0 1 {name=l61 lab=VDD}
T {EN low pulls A to VSS} -60 1320 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l1.sym} 0 1400 0 0 {name=XSA}
C {devices/lab_pin.sym} -80 1400 0 0 {name=l62 lab=A}
C {devices/lab_pin.sym} -80 1420 0 0 {name=l63 lab=ENB}
C {devices/lab_pin.sym} 80 1400 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 80 1420 0 1 {name=l65 lab=VSS}
T {EN low pulls B to VSS} 340 1320 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l1.sym} 400 1400 0 0 {name=XSB}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l66 lab=B}
C {devices/lab_pin.sym} 320 1420 0 0 {name=l67 lab=ENB}
C {devices/lab_pin.sym} 480 1400 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 480 1420 0 1 {name=l69 lab=VSS}
T {EN low pulls VREF to VSS} -60 1520 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l1.sym} 0 1600 0 0 {name=XSR}
C {devices/lab_pin.sym} -80 1600 0 0 {name=l70 lab=VREF}
C {devices/lab_pin.sym} -80 1620 0 0 {name=l71 lab=ENB}
C {devices/lab_pin.sym} 80 1600 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 80 1620 0 1 {name=l73 lab=VSS}
T {injector, gate on VSS} 340 1520 0 0 0.2 0.2 {}
C {locan_pfet_01v8_lvt_w0p42_l20_s16.sym} 400 1600 0 0 {name=XINJ}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l74 lab=INJD}
C {devices/lab_pin.sym} 320 1620 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 480 1620 0 1 {name=l77 lab=VDD}
T {injector switch into A} -60 1720 0 0 0.2 0.2 {}
C {locan_pfet_01v8_w0p42_l1.sym} 0 1800 0 0 {name=XINJS}
C {devices/lab_pin.sym} -80 1800 0 0 {name=l78 lab=A}
C {devices/lab_pin.sym} -80 1820 0 0 {name=l79 lab=GINJ}
C {devices/lab_pin.sym} 80 1800 0 1 {name=l80 lab=INJD}
C {devices/lab_pin.sym} 80 1820 0 1 {name=l81 lab=VDD}
T {PG1 sense, a P5 unit} 340 1720 0 0 0.2 0.2 {}
C {locan_pfet_01v8_lvt_w0p42_l11_s2.sym} 400 1800 0 0 {name=XQ1}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l82 lab=N1}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l83 lab=PG1}
C {devices/lab_pin.sym} 480 1800 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 480 1820 0 1 {name=l85 lab=VDD}
T {PG2 sense, a P7 unit} -60 1920 0 0 0.2 0.2 {}
C {locan_pfet_01v8_lvt_w0p42_l11_s2.sym} 0 2000 0 0 {name=XQ2}
C {devices/lab_pin.sym} -80 2000 0 0 {name=l86 lab=S}
C {devices/lab_pin.sym} -80 2020 0 0 {name=l87 lab=PG2}
C {devices/lab_pin.sym} 80 2000 0 1 {name=l88 lab=N1}
C {devices/lab_pin.sym} 80 2020 0 1 {name=l89 lab=VDD}
T {sense capacitor, sets the hold} 340 1920 0 0 0.2 0.2 {}
C {locan_mim_w5_l5_1.sym} 400 2000 0 0 {name=XCS}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l90 lab=S}
C {devices/lab_pin.sym} 480 2000 0 1 {name=l91 lab=VSS}
T {EN low empties S} -60 2120 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l1.sym} 0 2200 0 0 {name=XRS}
C {devices/lab_pin.sym} -80 2200 0 0 {name=l92 lab=S}
C {devices/lab_pin.sym} -80 2220 0 0 {name=l93 lab=ENB}
C {devices/lab_pin.sym} 80 2200 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 80 2220 0 1 {name=l95 lab=VSS}
T {B sense, an M4 unit} 340 2120 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l10_s5.sym} 400 2200 0 0 {name=XQ3}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l96 lab=T}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l97 lab=B}
C {devices/lab_pin.sym} 480 2200 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 480 2220 0 1 {name=l99 lab=VSS}
T {EN low fills T} -60 2320 0 0 0.2 0.2 {}
C {locan_pfet_01v8_w0p42_l1.sym} 0 2400 0 0 {name=XRT}
C {devices/lab_pin.sym} -80 2400 0 0 {name=l100 lab=T}
C {devices/lab_pin.sym} -80 2420 0 0 {name=l101 lab=EN}
C {devices/lab_pin.sym} 80 2400 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 80 2420 0 1 {name=l103 lab=VDD}
T {holds T at VDD during a VDD ramp} 340 2320 0 0 0.2 0.2 {}
C {locan_mim_w5_l5_1.sym} 400 2400 0 0 {name=XCT}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l104 lab=T}
C {devices/lab_pin.sym} 480 2400 0 1 {name=l105 lab=VDD}
T {T inverter} -60 2520 0 0 0.2 0.2 {}
C {locan_pfet_01v8_w0p42_l0p15.sym} 0 2600 0 0 {name=XIT_P}
C {devices/lab_pin.sym} -80 2600 0 0 {name=l106 lab=TB}
C {devices/lab_pin.sym} -80 2620 0 0 {name=l107 lab=T}
C {devices/lab_pin.sym} 80 2600 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 80 2620 0 1 {name=l109 lab=VDD}
T {T inverter} 340 2520 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l0p15.sym} 400 2600 0 0 {name=XIT_N}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l110 lab=TB}
C {devices/lab_pin.sym} 320 2620 0 0 {name=l111 lab=T}
C {devices/lab_pin.sym} 480 2600 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 480 2620 0 1 {name=l113 lab=VSS}
T {release NAND} -60 2720 0 0 0.2 0.2 {}
C {locan_pfet_01v8_w0p42_l0p15.sym} 0 2800 0 0 {name=XNR_PA}
C {devices/lab_pin.sym} -80 2800 0 0 {name=l114 lab=RELB}
C {devices/lab_pin.sym} -80 2820 0 0 {name=l115 lab=S}
C {devices/lab_pin.sym} 80 2800 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 80 2820 0 1 {name=l117 lab=VDD}
T {release NAND} 340 2720 0 0 0.2 0.2 {}
C {locan_pfet_01v8_w0p42_l0p15.sym} 400 2800 0 0 {name=XNR_PB}
C {devices/lab_pin.sym} 320 2800 0 0 {name=l118 lab=RELB}
C {devices/lab_pin.sym} 320 2820 0 0 {name=l119 lab=TB}
C {devices/lab_pin.sym} 480 2800 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 480 2820 0 1 {name=l121 lab=VDD}
T {release NAND} -60 2920 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l0p15.sym} 0 3000 0 0 {name=XNR_NA}
C {devices/lab_pin.sym} -80 3000 0 0 {name=l122 lab=RELB}
C {devices/lab_pin.sym} -80 3020 0 0 {name=l123 lab=S}
C {devices/lab_pin.sym} 80 3000 0 1 {name=l124 lab=X1}
C {devices/lab_pin.sym} 80 3020 0 1 {name=l125 lab=VSS}
T {release NAND} 340 2920 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l0p15.sym} 400 3000 0 0 {name=XNR_NB}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l126 lab=X1}
C {devices/lab_pin.sym} 320 3020 0 0 {name=l127 lab=TB}
C {devices/lab_pin.sym} 480 3000 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 480 3020 0 1 {name=l129 lab=VSS}
T {injector NAND} -60 3120 0 0 0.2 0.2 {}
C {locan_pfet_01v8_w0p42_l0p15.sym} 0 3200 0 0 {name=XNG_PA}
C {devices/lab_pin.sym} -80 3200 0 0 {name=l130 lab=GINJ}
C {devices/lab_pin.sym} -80 3220 0 0 {name=l131 lab=EN}
C {devices/lab_pin.sym} 80 3200 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 80 3220 0 1 {name=l133 lab=VDD}
T {injector NAND} 340 3120 0 0 0.2 0.2 {}
C {locan_pfet_01v8_w0p42_l0p15.sym} 400 3200 0 0 {name=XNG_PB}
C {devices/lab_pin.sym} 320 3200 0 0 {name=l134 lab=GINJ}
C {devices/lab_pin.sym} 320 3220 0 0 {name=l135 lab=RELB}
C {devices/lab_pin.sym} 480 3200 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 480 3220 0 1 {name=l137 lab=VDD}
T {injector NAND} -60 3320 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l0p15.sym} 0 3400 0 0 {name=XNG_NA}
C {devices/lab_pin.sym} -80 3400 0 0 {name=l138 lab=GINJ}
C {devices/lab_pin.sym} -80 3420 0 0 {name=l139 lab=EN}
C {devices/lab_pin.sym} 80 3400 0 1 {name=l140 lab=X2}
C {devices/lab_pin.sym} 80 3420 0 1 {name=l141 lab=VSS}
T {injector NAND} 340 3320 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l0p15.sym} 400 3400 0 0 {name=XNG_NB}
C {devices/lab_pin.sym} 320 3400 0 0 {name=l142 lab=X2}
C {devices/lab_pin.sym} 320 3420 0 0 {name=l143 lab=RELB}
C {devices/lab_pin.sym} 480 3400 0 1 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 480 3420 0 1 {name=l145 lab=VSS}
T {start inverter} -60 3520 0 0 0.2 0.2 {}
C {locan_pfet_01v8_w0p42_l0p15.sym} 0 3600 0 0 {name=XIS_P}
C {devices/lab_pin.sym} -80 3600 0 0 {name=l146 lab=STR}
C {devices/lab_pin.sym} -80 3620 0 0 {name=l147 lab=GINJ}
C {devices/lab_pin.sym} 80 3600 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 80 3620 0 1 {name=l149 lab=VDD}
T {start inverter} 340 3520 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l0p15.sym} 400 3600 0 0 {name=XIS_N}
C {devices/lab_pin.sym} 320 3600 0 0 {name=l150 lab=STR}
C {devices/lab_pin.sym} 320 3620 0 0 {name=l151 lab=GINJ}
C {devices/lab_pin.sym} 480 3600 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 480 3620 0 1 {name=l153 lab=VSS}
T {D2 clamp switch} -60 3720 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l1.sym} 0 3800 0 0 {name=XD2S}
C {devices/lab_pin.sym} -80 3800 0 0 {name=l154 lab=D2}
C {devices/lab_pin.sym} -80 3820 0 0 {name=l155 lab=STR}
C {devices/lab_pin.sym} 80 3800 0 1 {name=l156 lab=DC}
C {devices/lab_pin.sym} 80 3820 0 1 {name=l157 lab=VSS}
T {D2 clamp diode} 340 3720 0 0 0.2 0.2 {}
C {locan_nfet_01v8_lvt_w4_l1.sym} 400 3800 0 0 {name=XD2C}
C {devices/lab_pin.sym} 320 3800 0 0 {name=l158 lab=DC}
C {devices/lab_pin.sym} 320 3820 0 0 {name=l159 lab=DC}
C {devices/lab_pin.sym} 480 3800 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 480 3820 0 1 {name=l161 lab=VSS}
T {VCP arm switch, EN low} -60 3920 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l1.sym} 0 4000 0 0 {name=XVA1}
C {devices/lab_pin.sym} -80 4000 0 0 {name=l162 lab=VCP}
C {devices/lab_pin.sym} -80 4020 0 0 {name=l163 lab=ENB}
C {devices/lab_pin.sym} 80 4000 0 1 {name=l164 lab=VA}
C {devices/lab_pin.sym} 80 4020 0 1 {name=l165 lab=VSS}
T {VCP arm switch, until the release} 340 3920 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l1.sym} 400 4000 0 0 {name=XVA2}
C {devices/lab_pin.sym} 320 4000 0 0 {name=l166 lab=VCP}
C {devices/lab_pin.sym} 320 4020 0 0 {name=l167 lab=STR}
C {devices/lab_pin.sym} 480 4000 0 1 {name=l168 lab=VA}
C {devices/lab_pin.sym} 480 4020 0 1 {name=l169 lab=VSS}
T {VCP arm diode, an MB cell} -60 4120 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l10_s20.sym} 0 4200 0 0 {name=XVA3}
C {devices/lab_pin.sym} -80 4200 0 0 {name=l170 lab=VA}
C {devices/lab_pin.sym} -80 4220 0 0 {name=l171 lab=VA}
C {devices/lab_pin.sym} 80 4200 0 1 {name=l172 lab=VA2}
C {devices/lab_pin.sym} 80 4220 0 1 {name=l173 lab=VSS}
T {VCP arm diode, an MC2 cell} 340 4120 0 0 0.2 0.2 {}
C {locan_nfet_01v8_lvt_w1_l1.sym} 400 4200 0 0 {name=XVA4}
C {devices/lab_pin.sym} 320 4200 0 0 {name=l174 lab=VA2}
C {devices/lab_pin.sym} 320 4220 0 0 {name=l175 lab=VA2}
C {devices/lab_pin.sym} 480 4200 0 1 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 480 4220 0 1 {name=l177 lab=VSS}
T {VCP pull-down switch, until the release} -60 4320 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l1.sym} 0 4400 0 0 {name=XVS}
C {devices/lab_pin.sym} -80 4400 0 0 {name=l178 lab=VCP}
C {devices/lab_pin.sym} -80 4420 0 0 {name=l179 lab=STR}
C {devices/lab_pin.sym} 80 4400 0 1 {name=l180 lab=VK}
C {devices/lab_pin.sym} 80 4420 0 1 {name=l181 lab=VSS}
T {VCP pull-down on A} 340 4320 0 0 0.2 0.2 {}
C {locan_nfet_01v8_w0p42_l10_s10.sym} 400 4400 0 0 {name=XVK}
C {devices/lab_pin.sym} 320 4400 0 0 {name=l182 lab=VK}
C {devices/lab_pin.sym} 320 4420 0 0 {name=l183 lab=A}
C {devices/lab_pin.sym} 480 4400 0 1 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 480 4420 0 1 {name=l185 lab=VSS}
T {holds VCP down during a VDD ramp} -60 4520 0 0 0.2 0.2 {}
C {locan_mim_w25_l25_1.sym} 0 4600 0 0 {name=XCV}
C {devices/lab_pin.sym} -80 4600 0 0 {name=l186 lab=VCP}
C {devices/lab_pin.sym} 80 4600 0 1 {name=l187 lab=VSS}
