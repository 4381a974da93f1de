v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
algmix_iq_core.sch: transconductor and two quads, I and Q
------------------------------------------------------------} 0 -600 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 200 0 0 {name=p1 lab=rf_in}
C {devices/ipin.sym} -400 400 0 0 {name=p2 lab=vb_cg}
C {devices/ipin.sym} -400 440 0 0 {name=p3 lab=vb_cs}
C {devices/ipin.sym} -400 480 0 0 {name=p4 lab=p0}
C {devices/ipin.sym} -400 520 0 0 {name=p5 lab=p90}
C {devices/ipin.sym} -400 560 0 0 {name=p6 lab=p180}
C {devices/ipin.sym} -400 600 0 0 {name=p7 lab=p270}
C {devices/iopin.sym} 3900 -300 0 1 {name=p8 lab=node_a}
C {devices/iopin.sym} 3900 -250 0 1 {name=p9 lab=node_b}
C {devices/iopin.sym} 3900 -520 0 1 {name=p10 lab=mix_i_p}
C {devices/iopin.sym} 3900 -560 0 1 {name=p11 lab=mix_i_n}
C {devices/iopin.sym} 3900 -600 0 1 {name=p12 lab=mix_q_p}
C {devices/iopin.sym} 3900 -640 0 1 {name=p13 lab=mix_q_n}
C {devices/iopin.sym} -400 640 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCG L=0.15 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vb_cg}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=vss}
T {CG at 2.2 mA, gm + gmb with r_o
sets the 50 ohm match} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 230 0 0 {name=CIN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 260 0 0 {name=l3 sig_type=std_logic lab=vss}
T {input shunt 0.2 pF,
resonated by the 8.2 nH L_in} -340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 170 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {CS coupling 3.2 pF, c1 (m3 plate)
on rf_in, less C_gs division} 320 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=cs_gate}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -60 0 0 {name=RG L=1.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -90 1 0 {name=l5 sig_type=std_logic lab=vb_cs}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l6 sig_type=std_logic lab=vss}
T {CS gate bias 2.1 kohm,
RG CC near 7 ns for wake-up} 200 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MCS L=0.15 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {CS at 2.2 mA, gm 27 mS: least CG
residual through CC and r_o} 560 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=CBYP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -130 1 0 {name=l9 sig_type=std_logic lab=vb_cg}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l10 sig_type=std_logic lab=vss}
T {CG gate bypass, 1.8 pF} -340 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MA0_1 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l11 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit 12 um, two to a switch
L 0.18 for V_t: saturated
at ff_hot under R_mix
16 um switches lose 0.08 V
of node_a and 0.9 dB at ss_hot} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -400 0 0 {name=MA0_2 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l13 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -400 0 0 {name=MA90_1 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l15 sig_type=std_logic lab=p90}
C {devices/lab_pin.sym} 1280 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -400 0 0 {name=MA90_2 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l17 sig_type=std_logic lab=p90}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -400 0 0 {name=MA180_1 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=l19 sig_type=std_logic lab=p180}
C {devices/lab_pin.sym} 1640 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MA180_2 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l21 sig_type=std_logic lab=p180}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -400 0 0 {name=MA270_1 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -400 0 0 {name=l23 sig_type=std_logic lab=p270}
C {devices/lab_pin.sym} 2000 -400 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -400 0 0 {name=MA270_2 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -400 0 0 {name=l25 sig_type=std_logic lab=p270}
C {devices/lab_pin.sym} 2180 -400 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -400 0 0 {name=MB0_1 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -400 0 0 {name=l27 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 2360 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -400 0 0 {name=MB0_2 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -400 0 0 {name=l29 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 2540 -400 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -400 0 0 {name=MB90_1 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l31 sig_type=std_logic lab=p90}
C {devices/lab_pin.sym} 2720 -400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -400 0 0 {name=MB90_2 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 -400 0 0 {name=l33 sig_type=std_logic lab=p90}
C {devices/lab_pin.sym} 2900 -400 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -400 0 0 {name=MB180_1 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -400 0 0 {name=l35 sig_type=std_logic lab=p180}
C {devices/lab_pin.sym} 3080 -400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -400 0 0 {name=MB180_2 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -400 0 0 {name=l37 sig_type=std_logic lab=p180}
C {devices/lab_pin.sym} 3260 -400 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -400 0 0 {name=MB270_1 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -400 0 0 {name=l39 sig_type=std_logic lab=p270}
C {devices/lab_pin.sym} 3440 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -400 0 0 {name=MB270_2 L=0.18 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l41 sig_type=std_logic lab=p270}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l42 sig_type=std_logic lab=vss}
T {node_a reaches mix_i_p in p0, mix_q_p in p90, mix_i_n in p180, mix_q_n in p270;
node_b the opposite output of the same branch} 900 -760 0 0 0.2 0.2 {}
N -400 200 -200 200 {lab=rf_in}
N -200 200 20 200 {lab=rf_in}
N 20 200 300 200 {lab=rf_in}
N 20 30 20 200 {lab=rf_in}
N 300 0 300 140 {lab=cs_gate}
N 300 0 400 0 {lab=cs_gate}
N 400 0 480 0 {lab=cs_gate}
N 400 -30 400 0 {lab=cs_gate}
N 20 -300 20 -30 {lab=node_a}
N 520 -250 520 -30 {lab=node_b}
N 920 -370 920 -300 {lab=node_a}
N 920 -520 920 -430 {lab=mix_i_p}
N 1100 -370 1100 -300 {lab=node_a}
N 1100 -520 1100 -430 {lab=mix_i_p}
N 1280 -370 1280 -300 {lab=node_a}
N 1280 -600 1280 -430 {lab=mix_q_p}
N 1460 -370 1460 -300 {lab=node_a}
N 1460 -600 1460 -430 {lab=mix_q_p}
N 1640 -370 1640 -300 {lab=node_a}
N 1640 -560 1640 -430 {lab=mix_i_n}
N 1820 -370 1820 -300 {lab=node_a}
N 1820 -560 1820 -430 {lab=mix_i_n}
N 2000 -370 2000 -300 {lab=node_a}
N 2000 -640 2000 -430 {lab=mix_q_n}
N 2180 -370 2180 -300 {lab=node_a}
N 2180 -640 2180 -430 {lab=mix_q_n}
N 2360 -370 2360 -250 {lab=node_b}
N 2360 -560 2360 -430 {lab=mix_i_n}
N 2540 -370 2540 -250 {lab=node_b}
N 2540 -560 2540 -430 {lab=mix_i_n}
N 2720 -370 2720 -250 {lab=node_b}
N 2720 -640 2720 -430 {lab=mix_q_n}
N 2900 -370 2900 -250 {lab=node_b}
N 2900 -640 2900 -430 {lab=mix_q_n}
N 3080 -370 3080 -250 {lab=node_b}
N 3080 -520 3080 -430 {lab=mix_i_p}
N 3260 -370 3260 -250 {lab=node_b}
N 3260 -520 3260 -430 {lab=mix_i_p}
N 3440 -370 3440 -250 {lab=node_b}
N 3440 -600 3440 -430 {lab=mix_q_p}
N 3620 -370 3620 -250 {lab=node_b}
N 3620 -600 3620 -430 {lab=mix_q_p}
N 20 -300 920 -300 {lab=node_a}
N 920 -300 1100 -300 {lab=node_a}
N 1100 -300 1280 -300 {lab=node_a}
N 1280 -300 1460 -300 {lab=node_a}
N 1460 -300 1640 -300 {lab=node_a}
N 1640 -300 1820 -300 {lab=node_a}
N 1820 -300 2000 -300 {lab=node_a}
N 2000 -300 2180 -300 {lab=node_a}
N 2180 -300 3900 -300 {lab=node_a}
N 520 -250 2360 -250 {lab=node_b}
N 2360 -250 2540 -250 {lab=node_b}
N 2540 -250 2720 -250 {lab=node_b}
N 2720 -250 2900 -250 {lab=node_b}
N 2900 -250 3080 -250 {lab=node_b}
N 3080 -250 3260 -250 {lab=node_b}
N 3260 -250 3440 -250 {lab=node_b}
N 3440 -250 3620 -250 {lab=node_b}
N 3620 -250 3900 -250 {lab=node_b}
N 920 -520 1100 -520 {lab=mix_i_p}
N 1100 -520 3080 -520 {lab=mix_i_p}
N 3080 -520 3260 -520 {lab=mix_i_p}
N 3260 -520 3900 -520 {lab=mix_i_p}
N 1640 -560 1820 -560 {lab=mix_i_n}
N 1820 -560 2360 -560 {lab=mix_i_n}
N 2360 -560 2540 -560 {lab=mix_i_n}
N 2540 -560 3900 -560 {lab=mix_i_n}
N 1280 -600 1460 -600 {lab=mix_q_p}
N 1460 -600 3440 -600 {lab=mix_q_p}
N 3440 -600 3620 -600 {lab=mix_q_p}
N 3620 -600 3900 -600 {lab=mix_q_p}
N 2000 -640 2180 -640 {lab=mix_q_n}
N 2180 -640 2720 -640 {lab=mix_q_n}
N 2720 -640 2900 -640 {lab=mix_q_n}
N 2900 -640 3900 -640 {lab=mix_q_n}
T {unit 12 um} 1040 -340 0 0 0.2 0.2 {}
T {unit 12 um} 1220 -340 0 0 0.2 0.2 {}
T {unit 12 um} 1400 -340 0 0 0.2 0.2 {}
T {unit 12 um} 1580 -340 0 0 0.2 0.2 {}
T {unit 12 um} 1760 -340 0 0 0.2 0.2 {}
T {unit 12 um} 1940 -340 0 0 0.2 0.2 {}
T {unit 12 um} 2120 -340 0 0 0.2 0.2 {}
T {unit 12 um} 2300 -340 0 0 0.2 0.2 {}
T {unit 12 um} 2480 -340 0 0 0.2 0.2 {}
T {unit 12 um} 2660 -340 0 0 0.2 0.2 {}
T {unit 12 um} 2840 -340 0 0 0.2 0.2 {}
T {unit 12 um} 3020 -340 0 0 0.2 0.2 {}
T {unit 12 um} 3200 -340 0 0 0.2 0.2 {}
T {unit 12 um} 3380 -340 0 0 0.2 0.2 {}
T {unit 12 um} 3560 -340 0 0 0.2 0.2 {}
