v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
mixer_load.sch: mixer load resistors, bleeders and IF pole capacitor
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=vbp_bleed}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=node_a}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=node_b}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=mix_p}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=mix_n}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RDEGA L=7.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bleed_sa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {degeneration, 0.50 V at 0.26 mA (tt)} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MBA L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l4 sig_type=std_logic lab=bleed_sa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=vbp_bleed}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 20 200 0 0 {name=l7 sig_type=std_logic lab=bleed_sa}
T {LVT bleeder, body on its source for headroom at 1.62 V, 32 um for less node_a capacitance} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 0 0 0 {name=RDEGB L=1.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l9 sig_type=std_logic lab=bleed_sb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {degeneration, 0.43 V at 1.3 mA (tt), 2.85 um wide for the current} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MBB L=0.35 W=104 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l11 sig_type=std_logic lab=bleed_sb}
C {devices/lab_pin.sym} 580 200 0 0 {name=l12 sig_type=std_logic lab=vbp_bleed}
C {devices/lab_pin.sym} 620 230 0 0 {name=l13 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 620 200 0 0 {name=l14 sig_type=std_logic lab=bleed_sb}
T {bleeder, takes the CS current above the CG's, so the quad DC stays as with a CS of the CG's current} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 0 0 0 {name=RLP L=4.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l16 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {R_mix, 334 ohm for NF, quad 28 mV over V_dsat at ff_hot} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 0 0 0 {name=RLN L=4.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l19 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {R_mix} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CIFP model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l21 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l22 sig_type=std_logic lab=mix_p}
T {IF pole near 0.8 GHz, sum product 15 dB under the IF} 1160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CIFN model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l23 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l24 sig_type=std_logic lab=mix_n}
T {mirrored plates keep both sides equal} 1460 350 0 0 0.2 0.2 {}
