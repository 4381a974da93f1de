v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
iq_load.sch: bleeders, I and Q mixer loads, IF capacitors
------------------------------------------------------------} 0 -600 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 440 0 0 {name=p3 lab=vbp_bleed}
C {devices/iopin.sym} -400 100 0 0 {name=p4 lab=node_a}
C {devices/iopin.sym} -400 140 0 0 {name=p5 lab=node_b}
C {devices/iopin.sym} 900 360 0 0 {name=p6 lab=mix_i_p}
C {devices/iopin.sym} 1300 360 0 0 {name=p7 lab=mix_i_n}
C {devices/iopin.sym} 1900 360 0 0 {name=p8 lab=mix_q_p}
C {devices/iopin.sym} 2300 360 0 0 {name=p9 lab=mix_q_n}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -200 0 0 {name=RDEGA L=8.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l2 sig_type=std_logic lab=bleed_sa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -50 0 0 {name=MBA L=0.35 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l3 sig_type=std_logic lab=vbp_bleed}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l4 sig_type=std_logic lab=bleed_sa}
T {degeneration, 0.65 V at 0.3 mA,
0.55 V at low res} 60 -230 0 0 0.2 0.2 {}
T {LVT bleeder, body on its source
for headroom at 1.62 V} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -200 0 0 {name=RDEGB L=8.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l6 sig_type=std_logic lab=bleed_sb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -50 0 0 {name=MBB L=0.35 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l7 sig_type=std_logic lab=vbp_bleed}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l8 sig_type=std_logic lab=bleed_sb}
T {degeneration} 460 -230 0 0 0.2 0.2 {}
T {bleeder} 460 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=RLIP W=5.73 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 230 0 0 {name=CVIP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=RLIN W=5.73 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 230 0 0 {name=CVIN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 260 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {R_mix 668 ohm, 2 x 334: half the mean current,
so the single macro's DC drop, and NF} 920 -260 0 0 0.2 0.2 {}
T {about 1 pF to vdd against the
4.6 GHz pulse current, also the IF pole
(no differential MIM), c1 (m3 plate) on vdd} 1030 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -200 0 0 {name=RLQP W=5.73 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 230 0 0 {name=CVQP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2300 -200 0 0 {name=RLQN W=5.73 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 230 0 0 {name=CVQN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 260 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {R_mix} 1920 -260 0 0 0.2 0.2 {}
T {pulse current shunt} 2030 240 0 0 0.2 0.2 {}
N 20 -300 20 -230 {lab=vdd}
N 20 -170 20 -120 {lab=bleed_sa}
N 20 -120 20 -80 {lab=bleed_sa}
N 20 -20 20 100 {lab=node_a}
N -400 100 20 100 {lab=node_a}
N 420 -300 420 -230 {lab=vdd}
N 420 -170 420 -120 {lab=bleed_sb}
N 420 -120 420 -80 {lab=bleed_sb}
N 420 -20 420 140 {lab=node_b}
N -400 140 420 140 {lab=node_b}
N 900 -300 900 -230 {lab=vdd}
N 900 -170 900 -10 {lab=mix_i_p}
N 900 -10 900 140 {lab=mix_i_p}
N 900 140 900 200 {lab=mix_i_p}
N 900 200 900 360 {lab=mix_i_p}
N 900 200 1000 200 {lab=mix_i_p}
N 1300 -300 1300 -230 {lab=vdd}
N 1300 -170 1300 50 {lab=mix_i_n}
N 1300 50 1300 80 {lab=mix_i_n}
N 1300 80 1300 200 {lab=mix_i_n}
N 1300 200 1300 360 {lab=mix_i_n}
N 1300 200 1400 200 {lab=mix_i_n}
N 1900 -300 1900 -230 {lab=vdd}
N 1900 -170 1900 -10 {lab=mix_q_p}
N 1900 -10 1900 140 {lab=mix_q_p}
N 1900 140 1900 200 {lab=mix_q_p}
N 1900 200 1900 360 {lab=mix_q_p}
N 1900 200 2000 200 {lab=mix_q_p}
N 2300 -300 2300 -230 {lab=vdd}
N 2300 -170 2300 50 {lab=mix_q_n}
N 2300 50 2300 80 {lab=mix_q_n}
N 2300 80 2300 200 {lab=mix_q_n}
N 2300 200 2300 360 {lab=mix_q_n}
N 2300 200 2400 200 {lab=mix_q_n}
N -400 -300 20 -300 {lab=vdd}
N 20 -300 420 -300 {lab=vdd}
N 420 -300 900 -300 {lab=vdd}
N 900 -300 1300 -300 {lab=vdd}
N 1300 -300 1900 -300 {lab=vdd}
N 1900 -300 2300 -300 {lab=vdd}
T {R_mix} 1320 -260 0 0 0.2 0.2 {}
T {R_mix} 2320 -260 0 0 0.2 0.2 {}
T {pulse current shunt} 1430 240 0 0 0.2 0.2 {}
T {pulse current shunt} 2430 240 0 0 0.2 0.2 {}
