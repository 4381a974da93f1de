v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
algmix_core.sch: noise-canceling transconductor and switching quad
------------------------------------------------------------} -600 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 200 0 0 {name=p1 lab=rf_in}
C {devices/ipin.sym} -600 0 0 0 {name=p2 lab=vb_cg}
C {devices/ipin.sym} -600 -160 0 0 {name=p3 lab=vb_cs}
C {devices/ipin.sym} -600 -600 0 0 {name=p4 lab=lo_p}
C {devices/ipin.sym} -600 -640 0 0 {name=p5 lab=lo_n}
C {devices/iopin.sym} 1600 -240 0 1 {name=p6 lab=node_a}
C {devices/iopin.sym} 1600 -280 0 1 {name=p7 lab=node_b}
C {devices/iopin.sym} 1600 -560 0 1 {name=p8 lab=mix_p}
C {devices/iopin.sym} 1600 -520 0 1 {name=p9 lab=mix_n}
C {devices/iopin.sym} -600 320 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MCG L=0.15 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CG at 2.2 mA, gm + gmb with r_o sets the 50 ohm match} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 30 0 0 {name=CBYP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CG gate bypass, 1.8 pF} -190 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MCS L=0.15 W=240 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CS at 3.0 mA, gm 1.5x the CG: more signal over load and VGA noise} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 170 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {CS coupling 3.2 pF, c1 (m3 plate) on rf_in, less C_gs division} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -100 0 0 {name=RG L=1.1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {CS gate bias 2.1 kohm, RG CC near 7 ns for wake-up} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 230 0 0 {name=CIN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {input shunt 0.08 pF, with the wiring and the CS input tunes out at 8.2 nH} -560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MQ1 L=0.18 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {quad switch, 24 um holds node_a above 0.3 V at the LO crossing, L 0.18 for V_t: saturated at ff_hot under R_mix} -370 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MQ2 L=0.18 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {quad switch} 530 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MQ3 L=0.18 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {quad switch} 930 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MQ4 L=0.18 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {quad switch} 1130 -470 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 900 0 0 0 {name=l1 sig_type=std_logic lab=cs_gate}
N -600 200 -400 200 {lab=rf_in}
N -400 200 420 200 {lab=rf_in}
N 420 200 800 200 {lab=rf_in}
N 420 30 420 200 {lab=rf_in}
N -600 0 -200 0 {lab=vb_cg}
N -200 0 380 0 {lab=vb_cg}
N -600 -160 800 -160 {lab=vb_cs}
N 800 -160 800 -130 {lab=vb_cs}
N 800 -70 800 0 {lab=cs_gate}
N 800 0 800 140 {lab=cs_gate}
N 800 0 900 0 {lab=cs_gate}
N 900 0 980 0 {lab=cs_gate}
N 420 -30 420 -240 {lab=node_a}
N 320 -370 320 -240 {lab=node_a}
N 520 -370 520 -240 {lab=node_a}
N 320 -240 420 -240 {lab=node_a}
N 420 -240 520 -240 {lab=node_a}
N 520 -240 1600 -240 {lab=node_a}
N 1020 -30 1020 -280 {lab=node_b}
N 920 -370 920 -280 {lab=node_b}
N 1120 -370 1120 -280 {lab=node_b}
N 920 -280 1020 -280 {lab=node_b}
N 1020 -280 1120 -280 {lab=node_b}
N 1120 -280 1600 -280 {lab=node_b}
N 320 -430 320 -560 {lab=mix_p}
N 1120 -430 1120 -560 {lab=mix_p}
N 320 -560 1120 -560 {lab=mix_p}
N 1120 -560 1600 -560 {lab=mix_p}
N 520 -430 520 -520 {lab=mix_n}
N 920 -430 920 -520 {lab=mix_n}
N 520 -520 920 -520 {lab=mix_n}
N 920 -520 1600 -520 {lab=mix_n}
N 280 -400 240 -400 {lab=lo_p}
N 240 -400 240 -600 {lab=lo_p}
N 880 -400 840 -400 {lab=lo_p}
N 840 -400 840 -600 {lab=lo_p}
N -600 -600 240 -600 {lab=lo_p}
N 240 -600 840 -600 {lab=lo_p}
N 480 -400 440 -400 {lab=lo_n}
N 440 -400 440 -640 {lab=lo_n}
N 1080 -400 1040 -400 {lab=lo_n}
N 1040 -400 1040 -640 {lab=lo_n}
N -600 -640 440 -640 {lab=lo_n}
N 440 -640 1040 -640 {lab=lo_n}
N -600 320 -400 320 {lab=vss}
N -400 320 -200 320 {lab=vss}
N -200 320 460 320 {lab=vss}
N 460 320 1020 320 {lab=vss}
N 1020 320 1460 320 {lab=vss}
N -400 260 -400 320 {lab=vss}
N -200 60 -200 320 {lab=vss}
N 420 0 460 0 {lab=vss}
N 460 0 460 100 {lab=vss}
N 460 100 460 320 {lab=vss}
N 780 -100 740 -100 {lab=vss}
N 740 -100 740 100 {lab=vss}
N 740 100 460 100 {lab=vss}
N 1020 30 1020 60 {lab=vss}
N 1020 60 1020 320 {lab=vss}
N 1020 0 1060 0 {lab=vss}
N 1060 0 1060 60 {lab=vss}
N 1060 60 1020 60 {lab=vss}
N 320 -400 360 -400 {lab=vss}
N 360 -400 360 -330 {lab=vss}
N 520 -400 560 -400 {lab=vss}
N 560 -400 560 -330 {lab=vss}
N 920 -400 960 -400 {lab=vss}
N 960 -400 960 -330 {lab=vss}
N 1120 -400 1160 -400 {lab=vss}
N 1160 -400 1160 -330 {lab=vss}
N 360 -330 560 -330 {lab=vss}
N 560 -330 960 -330 {lab=vss}
N 960 -330 1160 -330 {lab=vss}
N 1160 -330 1460 -330 {lab=vss}
N 1460 -330 1460 320 {lab=vss}
