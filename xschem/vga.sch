v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vga.sch: IF variable-gain amplifier with range segment
------------------------------------------------------------} -300 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=mix_p}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=mix_n}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=if_p}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=if_n}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=vctl}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=range}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=fc}
C {devices/ipin.sym} -300 340 0 0 {name=p13 lab=en}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=vbn_vga}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=vbp_vga}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=vbg_vga}
T {----------------------------------------
Input coupling and gate bias
----------------------------------------} 100 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CC1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=gate_p}
T {3.2 pF, 0.5 MHz corner with RB} 140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CC2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l3 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 520 30 0 0 {name=l4 sig_type=std_logic lab=gate_n}
T {matched to CC1} 460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 0 0 0 {name=RB1 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=vbg_vga}
C {devices/lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {100k, noise shunted by R_mix} 780 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 0 0 0 {name=RB2 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l8 sig_type=std_logic lab=vbg_vga}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l9 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {matched to RB1} 1100 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 0 0 0 {name=MF1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l12 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l13 sig_type=std_logic lab=vbg_vga}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {fast charge, LVT for 1.62 V at -40 C, 16 um for 3.7 pF in 10 ns} 1420 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MF2 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l15 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=fc_b}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l17 sig_type=std_logic lab=vbg_vga}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {pMOS half of the gate} 1740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 0 0 0 {name=MF3 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 -30 0 0 {name=l19 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l20 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 2140 30 0 0 {name=l21 sig_type=std_logic lab=vbg_vga}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {matched to MF1} 2060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 0 0 0 {name=MF4 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 30 0 0 {name=l23 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l24 sig_type=std_logic lab=fc_b}
C {devices/lab_pin.sym} 2460 -30 0 0 {name=l25 sig_type=std_logic lab=vbg_vga}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {matched to MF2} 2380 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 0 {name=l27 sig_type=std_logic lab=fc_b}
C {devices/lab_pin.sym} 180 280 0 0 {name=l28 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 220 250 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 280 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {fc inverter} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 280 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 0 {name=l31 sig_type=std_logic lab=fc_b}
C {devices/lab_pin.sym} 500 280 0 0 {name=l32 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 540 310 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 280 0 0 {name=l34 sig_type=std_logic lab=vss}
T {fc inverter} 460 350 0 0 0.2 0.2 {}
T {----------------------------------------
Cascode pair and range segment
----------------------------------------} 100 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 760 0 0 {name=M1 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 0 {name=l35 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 180 760 0 0 {name=l36 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 220 790 0 0 {name=l37 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 220 760 0 0 {name=l38 sig_type=std_logic lab=vss}
T {pair, L 0.15 for 30 mS at 1.8 mA, 1/f far under thermal at 140 MHz} 140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 760 0 0 {name=M2 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 730 0 0 {name=l39 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 500 760 0 0 {name=l40 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 540 790 0 0 {name=l41 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 540 760 0 0 {name=l42 sig_type=std_logic lab=vss}
T {matched to M1} 460 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 760 0 0 {name=M3 L=0.15 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 730 0 0 {name=l43 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 820 760 0 0 {name=l44 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 860 790 0 0 {name=l45 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 860 760 0 0 {name=l46 sig_type=std_logic lab=vss}
T {cascode, wide for 1.62 V} 780 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 760 0 0 {name=M4 L=0.15 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 730 0 0 {name=l47 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 1140 760 0 0 {name=l48 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1180 790 0 0 {name=l49 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l50 sig_type=std_logic lab=vss}
T {matched to M3} 1100 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 760 0 0 {name=M5 L=0.5 W=300 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l51 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 1460 760 0 0 {name=l52 sig_type=std_logic lab=vbn_vga}
C {devices/lab_pin.sym} 1500 790 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 760 0 0 {name=l54 sig_type=std_logic lab=vss}
T {tail 2 mA, 50 uA a finger} 1420 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 760 0 0 {name=M6 L=0.5 W=300 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l55 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 1780 760 0 0 {name=l56 sig_type=std_logic lab=vbn_vga}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 760 0 0 {name=l58 sig_type=std_logic lab=vss}
T {matched to M5} 1740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2120 760 0 0 {name=RS L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l59 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 2120 790 0 0 {name=l60 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 2100 760 0 0 {name=l61 sig_type=std_logic lab=vss}
T {range segment, 237 ohm degeneration} 2060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 760 0 0 {name=MR L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 730 0 0 {name=l62 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 2420 760 0 0 {name=l63 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 2460 790 0 0 {name=l64 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 2460 760 0 0 {name=l65 sig_type=std_logic lab=vss}
T {shorts RS when range is high} 2380 830 0 0 0.2 0.2 {}
T {----------------------------------------
Output bleeders
----------------------------------------} 100 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 1240 0 0 {name=RDP1 L=3.86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1210 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l67 sig_type=std_logic lab=bleed_p1}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l68 sig_type=std_logic lab=vss}
T {286 ohm, 94 mV} 140 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1240 0 0 {name=MBP1 L=0.25 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l69 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l70 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 540 1210 0 0 {name=l71 sig_type=std_logic lab=bleed_p1}
C {devices/lab_pin.sym} 540 1240 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {bleeder unit 0.33 mA} 460 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 1240 0 0 {name=RDP2 L=3.86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1210 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l74 sig_type=std_logic lab=bleed_p2}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l75 sig_type=std_logic lab=vss}
T {286 ohm, 94 mV} 780 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1240 0 0 {name=MBP2 L=0.25 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1270 0 0 {name=l76 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 1140 1240 0 0 {name=l77 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 1180 1210 0 0 {name=l78 sig_type=std_logic lab=bleed_p2}
C {devices/lab_pin.sym} 1180 1240 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {bleeder unit 0.33 mA} 1100 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1480 1240 0 0 {name=RDP3 L=3.86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1210 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1270 0 0 {name=l81 sig_type=std_logic lab=bleed_p3}
C {devices/lab_pin.sym} 1460 1240 0 0 {name=l82 sig_type=std_logic lab=vss}
T {286 ohm, 94 mV} 1420 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1240 0 0 {name=MBP3 L=0.25 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l83 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 1780 1240 0 0 {name=l84 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 1820 1210 0 0 {name=l85 sig_type=std_logic lab=bleed_p3}
C {devices/lab_pin.sym} 1820 1240 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {bleeder unit 0.33 mA} 1740 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2120 1240 0 0 {name=RDP4 L=3.86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 1210 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l88 sig_type=std_logic lab=bleed_p4}
C {devices/lab_pin.sym} 2100 1240 0 0 {name=l89 sig_type=std_logic lab=vss}
T {286 ohm, 94 mV} 2060 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1240 0 0 {name=MBP4 L=0.25 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1270 0 0 {name=l90 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 2420 1240 0 0 {name=l91 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 2460 1210 0 0 {name=l92 sig_type=std_logic lab=bleed_p4}
C {devices/lab_pin.sym} 2460 1240 0 0 {name=l93 sig_type=std_logic lab=vdd}
T {bleeder unit 0.33 mA} 2380 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 1520 0 0 {name=RDN1 L=3.86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1490 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 1550 0 0 {name=l95 sig_type=std_logic lab=bleed_n1}
C {devices/lab_pin.sym} 180 1520 0 0 {name=l96 sig_type=std_logic lab=vss}
T {286 ohm, 94 mV} 140 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1520 0 0 {name=MBN1 L=0.25 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1550 0 0 {name=l97 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 500 1520 0 0 {name=l98 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 540 1490 0 0 {name=l99 sig_type=std_logic lab=bleed_n1}
C {devices/lab_pin.sym} 540 1520 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {bleeder unit 0.33 mA} 460 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 1520 0 0 {name=RDN2 L=3.86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1490 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 1550 0 0 {name=l102 sig_type=std_logic lab=bleed_n2}
C {devices/lab_pin.sym} 820 1520 0 0 {name=l103 sig_type=std_logic lab=vss}
T {286 ohm, 94 mV} 780 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1520 0 0 {name=MBN2 L=0.25 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1550 0 0 {name=l104 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 1140 1520 0 0 {name=l105 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 1180 1490 0 0 {name=l106 sig_type=std_logic lab=bleed_n2}
C {devices/lab_pin.sym} 1180 1520 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {bleeder unit 0.33 mA} 1100 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1480 1520 0 0 {name=RDN3 L=3.86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1490 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1550 0 0 {name=l109 sig_type=std_logic lab=bleed_n3}
C {devices/lab_pin.sym} 1460 1520 0 0 {name=l110 sig_type=std_logic lab=vss}
T {286 ohm, 94 mV} 1420 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1520 0 0 {name=MBN3 L=0.25 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1550 0 0 {name=l111 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 1780 1520 0 0 {name=l112 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 1820 1490 0 0 {name=l113 sig_type=std_logic lab=bleed_n3}
C {devices/lab_pin.sym} 1820 1520 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {bleeder unit 0.33 mA} 1740 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2120 1520 0 0 {name=RDN4 L=3.86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 1490 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1550 0 0 {name=l116 sig_type=std_logic lab=bleed_n4}
C {devices/lab_pin.sym} 2100 1520 0 0 {name=l117 sig_type=std_logic lab=vss}
T {286 ohm, 94 mV} 2060 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1520 0 0 {name=MBN4 L=0.25 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1550 0 0 {name=l118 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 2420 1520 0 0 {name=l119 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 2460 1490 0 0 {name=l120 sig_type=std_logic lab=bleed_n4}
C {devices/lab_pin.sym} 2460 1520 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {bleeder unit 0.33 mA} 2380 1590 0 0 0.2 0.2 {}
T {----------------------------------------
Output common-mode loop
----------------------------------------} 100 1870 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 2000 0 0 {name=RTP L=3.86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l123 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {trim degeneration} 140 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2000 0 0 {name=MCP L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2030 0 0 {name=l125 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l126 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 540 1970 0 0 {name=l127 sig_type=std_logic lab=trim_p}
C {devices/lab_pin.sym} 540 2000 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {trim bleeder, 0.1 to 0.4 mA} 460 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 2000 0 0 {name=RTN L=3.86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1970 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 2030 0 0 {name=l130 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l131 sig_type=std_logic lab=vss}
T {trim degeneration} 780 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 2000 0 0 {name=MCN L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 2030 0 0 {name=l132 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 1140 2000 0 0 {name=l133 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 1180 1970 0 0 {name=l134 sig_type=std_logic lab=trim_n}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {trim bleeder, 0.1 to 0.4 mA} 1100 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 2000 0 0 {name=RC1 L=26.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1970 0 0 {name=l136 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 1480 2030 0 0 {name=l137 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=l138 sig_type=std_logic lab=vss}
T {30k common-mode sense} 1420 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 2000 0 0 {name=RC2 L=26.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1970 0 0 {name=l139 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 1800 2030 0 0 {name=l140 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l141 sig_type=std_logic lab=vss}
T {matched to RC1} 1740 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 2000 0 0 {name=RR1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 1970 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2030 0 0 {name=l143 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2100 2000 0 0 {name=l144 sig_type=std_logic lab=vss}
T {divider unit, vbc 7/8 and cm_ref 3/4 vdd} 2060 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2440 2000 0 0 {name=RR2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 1970 0 0 {name=l145 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2440 2030 0 0 {name=l146 sig_type=std_logic lab=cm_ref}
C {devices/lab_pin.sym} 2420 2000 0 0 {name=l147 sig_type=std_logic lab=vss}
T {divider unit, vbc 7/8 and cm_ref 3/4 vdd} 2380 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 2280 0 0 {name=RR3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2250 0 0 {name=l148 sig_type=std_logic lab=cm_ref}
C {devices/lab_pin.sym} 200 2310 0 0 {name=l149 sig_type=std_logic lab=div1}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l150 sig_type=std_logic lab=vss}
T {divider unit, vbc 7/8 and cm_ref 3/4 vdd} 140 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2280 0 0 {name=RR4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2250 0 0 {name=l151 sig_type=std_logic lab=div1}
C {devices/lab_pin.sym} 520 2310 0 0 {name=l152 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 500 2280 0 0 {name=l153 sig_type=std_logic lab=vss}
T {divider unit, vbc 7/8 and cm_ref 3/4 vdd} 460 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2280 0 0 {name=RR5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2250 0 0 {name=l154 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 840 2310 0 0 {name=l155 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 820 2280 0 0 {name=l156 sig_type=std_logic lab=vss}
T {divider unit, vbc 7/8 and cm_ref 3/4 vdd} 780 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 2280 0 0 {name=RR6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 2250 0 0 {name=l157 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 1160 2310 0 0 {name=l158 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 1140 2280 0 0 {name=l159 sig_type=std_logic lab=vss}
T {divider unit, vbc 7/8 and cm_ref 3/4 vdd} 1100 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 2280 0 0 {name=RR7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 2250 0 0 {name=l160 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 1480 2310 0 0 {name=l161 sig_type=std_logic lab=div5}
C {devices/lab_pin.sym} 1460 2280 0 0 {name=l162 sig_type=std_logic lab=vss}
T {divider unit, vbc 7/8 and cm_ref 3/4 vdd} 1420 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 2280 0 0 {name=RR8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2250 0 0 {name=l163 sig_type=std_logic lab=div5}
C {devices/lab_pin.sym} 1800 2310 0 0 {name=l164 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 1780 2280 0 0 {name=l165 sig_type=std_logic lab=vss}
T {divider unit, vbc 7/8 and cm_ref 3/4 vdd} 1740 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 2280 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2250 0 0 {name=l166 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2120 2310 0 0 {name=l167 sig_type=std_logic lab=vss}
T {cascode gate bypass} 2060 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 2280 0 0 {name=MA1 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 2250 0 0 {name=l168 sig_type=std_logic lab=ota_d}
C {devices/lab_pin.sym} 2420 2280 0 0 {name=l169 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} 2460 2310 0 0 {name=l170 sig_type=std_logic lab=ota_s}
C {devices/lab_pin.sym} 2460 2280 0 0 {name=l171 sig_type=std_logic lab=vss}
T {error pair} 2380 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2560 0 0 {name=MA2 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2530 0 0 {name=l172 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 180 2560 0 0 {name=l173 sig_type=std_logic lab=cm_ref}
C {devices/lab_pin.sym} 220 2590 0 0 {name=l174 sig_type=std_logic lab=ota_s}
C {devices/lab_pin.sym} 220 2560 0 0 {name=l175 sig_type=std_logic lab=vss}
T {matched to MA1} 140 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2560 0 0 {name=MA3 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2590 0 0 {name=l176 sig_type=std_logic lab=ota_d}
C {devices/lab_pin.sym} 500 2560 0 0 {name=l177 sig_type=std_logic lab=ota_d}
C {devices/lab_pin.sym} 540 2530 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 2560 0 0 {name=l179 sig_type=std_logic lab=vdd}
T {LVT mirror for 1.62 V} 460 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2560 0 0 {name=MA4 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 2590 0 0 {name=l180 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 820 2560 0 0 {name=l181 sig_type=std_logic lab=ota_d}
C {devices/lab_pin.sym} 860 2530 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 2560 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {matched to MA3} 780 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2560 0 0 {name=MA5 L=0.5 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2530 0 0 {name=l184 sig_type=std_logic lab=ota_s}
C {devices/lab_pin.sym} 1140 2560 0 0 {name=l185 sig_type=std_logic lab=vbn_vga}
C {devices/lab_pin.sym} 1180 2590 0 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 2560 0 0 {name=l187 sig_type=std_logic lab=vss}
T {one tail finger, 50 uA} 1100 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 2560 0 0 {name=CK model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2530 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 2590 0 0 {name=l189 sig_type=std_logic lab=ctl}
T {0.5 pF dominant pole} 1420 2630 0 0 0.2 0.2 {}
T {----------------------------------------
Load and gain control
----------------------------------------} 100 2910 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 3040 0 0 {name=RF1 L=3.24 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 3010 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 3070 0 0 {name=l191 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 180 3040 0 0 {name=l192 sig_type=std_logic lab=vss}
T {R_fix 1.0k, vdd/4 drop} 140 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 3040 0 0 {name=RF2 L=3.24 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 3010 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 3070 0 0 {name=l194 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 500 3040 0 0 {name=l195 sig_type=std_logic lab=vss}
T {matched to RF1} 460 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 3040 0 0 {name=MT1 L=0.35 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 3070 0 0 {name=l196 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 820 3040 0 0 {name=l197 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 860 3010 0 0 {name=l198 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 860 3040 0 0 {name=l199 sig_type=std_logic lab=vdd}
T {triode, LVT to turn on at ss_cold} 780 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 3040 0 0 {name=MT2 L=0.35 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 3070 0 0 {name=l200 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 1140 3040 0 0 {name=l201 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1180 3010 0 0 {name=l202 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 1180 3040 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {reversed copy of MT1} 1100 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2450 0 0 {name=MDIV L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2420 0 0 {name=l204 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 1780 2450 0 0 {name=l205 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 2480 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2450 0 0 {name=l207 sig_type=std_logic lab=vss}
T {divider off in power-down, 8 uA saved; 0.3 mV drop} 1860 2440 0 0 0.2 0.2 {}
