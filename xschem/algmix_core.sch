v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
algmix_core.sch: noise-canceling transconductor and switching quad
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=rf_in}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=vb_cg}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=vb_cs}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=lo_p}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=lo_n}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=node_a}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=node_b}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=mix_p}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=mix_n}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCG L=0.15 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vb_cg}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {CG at 2.2 mA, gm + gmb with r_o sets the 50 ohm match} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CBYP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=vb_cg}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {CG gate bypass, 1.8 pF} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCS L=0.15 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=cs_gate}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {CS at 2.2 mA, gm 27 mS: least CG residual through CC and r_o} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=cs_gate}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=rf_in}
T {CS coupling 3.2 pF, c1 (m3 plate) on rf_in, less C_gs division} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RG L=1.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=vb_cs}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=cs_gate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {CS gate bias 2.1 kohm, RG CC near 7 ns for wake-up} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CIN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l16 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l17 sig_type=std_logic lab=vss}
T {input shunt 0.2 pF, resonated by the 8.2 nH L_in} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MQ1 L=0.18 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l18 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 20 430 0 0 {name=l20 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 20 400 0 0 {name=l21 sig_type=std_logic lab=vss}
T {quad switch, 24 um holds node_a above 0.3 V at the LO crossing, L 0.18 for V_t: saturated at ff_hot under R_mix} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MQ2 L=0.18 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l22 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 280 400 0 0 {name=l23 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 320 430 0 0 {name=l24 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 320 400 0 0 {name=l25 sig_type=std_logic lab=vss}
T {quad switch} 260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MQ3 L=0.18 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l26 sig_type=std_logic lab=mix_n}
C {devices/lab_pin.sym} 580 400 0 0 {name=l27 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 620 430 0 0 {name=l28 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 620 400 0 0 {name=l29 sig_type=std_logic lab=vss}
T {quad switch} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MQ4 L=0.18 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l30 sig_type=std_logic lab=mix_p}
C {devices/lab_pin.sym} 880 400 0 0 {name=l31 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 920 430 0 0 {name=l32 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 920 400 0 0 {name=l33 sig_type=std_logic lab=vss}
T {quad switch} 860 450 0 0 0.2 0.2 {}
