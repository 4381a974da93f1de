v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
lo_buffer.sch: LO squaring chains with hold and enable
--------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -150 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -150 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -150 -240 0 0 {name=p3 lab=lo_in_p}
C {devices/ipin.sym} -150 -210 0 0 {name=p4 lab=lo_in_n}
C {devices/ipin.sym} -150 -180 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -150 -150 0 0 {name=p6 lab=lo_hold}
C {devices/ipin.sym} -150 -120 0 0 {name=p7 lab=lo_state}
C {devices/opin.sym} -150 -90 0 0 {name=p8 lab=lo_p}
C {devices/opin.sym} -150 -60 0 0 {name=p9 lab=lo_n}
T {--------------------------------------------------------------
chain p
--------------------------------------------------------------} -200 -150 0 0 0.3 0.3 {}
T {--------------------------------------------------------------
chain n
--------------------------------------------------------------} -200 750 0 0 0.3 0.3 {}
T {--------------------------------------------------------------
hold and enable decode
--------------------------------------------------------------} -200 1650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1p model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_C1p_c0 sig_type=std_logic lab=g1_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_C1p_c1 sig_type=std_logic lab=lo_in_p}
T {AC coupling, bottom plate on the driven pin} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 0 0 0 {name=R1p L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l_R1p_P sig_type=std_logic lab=a1_p}
C {devices/lab_pin.sym} 260 30 0 0 {name=l_R1p_M sig_type=std_logic lab=g1_p}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_R1p_B sig_type=std_logic lab=vss}
T {feedback resistor sets the trip-point bias} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M1Np L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_M1Np_D sig_type=std_logic lab=a1_p}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_M1Np_G sig_type=std_logic lab=g1_p}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_M1Np_S sig_type=std_logic lab=f1_p}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_M1Np_B sig_type=std_logic lab=vss}
T {LVT for gain at ss_cold} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=M1Pp L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l_M1Pp_S sig_type=std_logic lab=h1_p}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_M1Pp_G sig_type=std_logic lab=g1_p}
C {devices/lab_pin.sym} 800 30 0 1 {name=l_M1Pp_D sig_type=std_logic lab=a1_p}
C {devices/lab_pin.sym} 800 0 0 1 {name=l_M1Pp_B sig_type=std_logic lab=vdd}
T {LVT pMOS, 0.35 um minimum L} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M1Fp L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l_M1Fp_D sig_type=std_logic lab=f1_p}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_M1Fp_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l_M1Fp_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l_M1Fp_B sig_type=std_logic lab=vss}
T {footer, wide to keep gain} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 0 0 0 {name=M1Hp L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l_M1Hp_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l_M1Hp_G sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l_M1Hp_D sig_type=std_logic lab=h1_p}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l_M1Hp_B sig_type=std_logic lab=vdd}
T {header, HVT to cut power-down leakage} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M1Zp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l_M1Zp_D sig_type=std_logic lab=a1_p}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_M1Zp_G sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l_M1Zp_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l_M1Zp_B sig_type=std_logic lab=vss}
T {parks a1 and g1 low when off} 1500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 0 0 0 {name=M2Np L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l_M2Np_D sig_type=std_logic lab=a2_p}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l_M2Np_G sig_type=std_logic lab=a1_p}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l_M2Np_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l_M2Np_B sig_type=std_logic lab=vss}
T {LVT, input biased at mid-supply} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=M2Pp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l_M2Pp_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l_M2Pp_G sig_type=std_logic lab=a1_p}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l_M2Pp_D sig_type=std_logic lab=a2_p}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l_M2Pp_B sig_type=std_logic lab=vdd}
T {LVT, input biased at mid-supply} 2020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=M3Np L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l_M3Np_D sig_type=std_logic lab=a3_p}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l_M3Np_G sig_type=std_logic lab=a2_p}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l_M3Np_S sig_type=std_logic lab=k3_p}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l_M3Np_B sig_type=std_logic lab=vss}
T {stacked, twice the inverter width} 2280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3Sp L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_M3Sp_D sig_type=std_logic lab=k3_p}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_M3Sp_G sig_type=std_logic lab=ndn_p}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_M3Sp_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l_M3Sp_B sig_type=std_logic lab=vss}
T {opens to hold the output low} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=M3Cp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l_M3Cp_D sig_type=std_logic lab=a3_p}
C {devices/lab_pin.sym} 240 300 0 0 {name=l_M3Cp_G sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 280 330 0 1 {name=l_M3Cp_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 300 0 1 {name=l_M3Cp_B sig_type=std_logic lab=vss}
T {holds the output high, static only} 200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=M3Pp L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l_M3Pp_S sig_type=std_logic lab=j3_p}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_M3Pp_G sig_type=std_logic lab=a2_p}
C {devices/lab_pin.sym} 540 330 0 1 {name=l_M3Pp_D sig_type=std_logic lab=a3_p}
C {devices/lab_pin.sym} 540 300 0 1 {name=l_M3Pp_B sig_type=std_logic lab=vdd}
T {stacked, twice the inverter width} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 300 0 0 {name=M3Qp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l_M3Qp_S sig_type=std_logic lab=j3_p}
C {devices/lab_pin.sym} 760 300 0 0 {name=l_M3Qp_G sig_type=std_logic lab=ndn_p}
C {devices/lab_pin.sym} 800 330 0 1 {name=l_M3Qp_D sig_type=std_logic lab=a3_p}
C {devices/lab_pin.sym} 800 300 0 1 {name=l_M3Qp_B sig_type=std_logic lab=vdd}
T {holds the output low, static only} 720 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=M3Rp L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l_M3Rp_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l_M3Rp_G sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l_M3Rp_D sig_type=std_logic lab=j3_p}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l_M3Rp_B sig_type=std_logic lab=vdd}
T {opens to hold the output high} 980 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M4Np L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l_M4Np_D sig_type=std_logic lab=a4_p}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l_M4Np_G sig_type=std_logic lab=a3_p}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l_M4Np_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l_M4Np_B sig_type=std_logic lab=vss}
T {taper, fan-out near 3} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=M4Pp L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l_M4Pp_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l_M4Pp_G sig_type=std_logic lab=a3_p}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l_M4Pp_D sig_type=std_logic lab=a4_p}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l_M4Pp_B sig_type=std_logic lab=vdd}
T {taper, fan-out near 3} 1500 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 300 0 0 {name=M5Np L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 270 0 1 {name=l_M5Np_D sig_type=std_logic lab=a5_p}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l_M5Np_G sig_type=std_logic lab=a4_p}
C {devices/lab_pin.sym} 1840 330 0 1 {name=l_M5Np_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 300 0 1 {name=l_M5Np_B sig_type=std_logic lab=vss}
T {strong pull-down delays the output fall} 1760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 300 0 0 {name=M5Pp L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l_M5Pp_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l_M5Pp_G sig_type=std_logic lab=a4_p}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l_M5Pp_D sig_type=std_logic lab=a5_p}
C {devices/lab_pin.sym} 2100 300 0 1 {name=l_M5Pp_B sig_type=std_logic lab=vdd}
T {weak pull-up, HVT to cut leakage when parked} 2020 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 300 0 0 {name=M6Np L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 270 0 1 {name=l_M6Np_D sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l_M6Np_G sig_type=std_logic lab=a5_p}
C {devices/lab_pin.sym} 2360 330 0 1 {name=l_M6Np_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 300 0 1 {name=l_M6Np_B sig_type=std_logic lab=vss}
T {weak pull-down, crossing near 0.7 vdd} 2280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M6Pp L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_M6Pp_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_M6Pp_G sig_type=std_logic lab=a5_p}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_M6Pp_D sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_M6Pp_B sig_type=std_logic lab=vdd}
T {strong pull-up, about 80 fF load} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1n model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l_C1n_c0 sig_type=std_logic lab=g1_n}
C {devices/lab_pin.sym} 0 930 0 0 {name=l_C1n_c1 sig_type=std_logic lab=lo_in_n}
T {AC coupling, bottom plate on the driven pin} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 900 0 0 {name=R1n L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 870 0 0 {name=l_R1n_P sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} 260 930 0 0 {name=l_R1n_M sig_type=std_logic lab=g1_n}
C {devices/lab_pin.sym} 240 900 0 0 {name=l_R1n_B sig_type=std_logic lab=vss}
T {feedback resistor sets the trip-point bias} 200 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 900 0 0 {name=M1Nn L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 1 {name=l_M1Nn_D sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} 500 900 0 0 {name=l_M1Nn_G sig_type=std_logic lab=g1_n}
C {devices/lab_pin.sym} 540 930 0 1 {name=l_M1Nn_S sig_type=std_logic lab=f1_n}
C {devices/lab_pin.sym} 540 900 0 1 {name=l_M1Nn_B sig_type=std_logic lab=vss}
T {LVT for gain at ss_cold} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 900 0 0 {name=M1Pn L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 1 {name=l_M1Pn_S sig_type=std_logic lab=h1_n}
C {devices/lab_pin.sym} 760 900 0 0 {name=l_M1Pn_G sig_type=std_logic lab=g1_n}
C {devices/lab_pin.sym} 800 930 0 1 {name=l_M1Pn_D sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} 800 900 0 1 {name=l_M1Pn_B sig_type=std_logic lab=vdd}
T {LVT pMOS, 0.35 um minimum L} 720 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=M1Fn L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l_M1Fn_D sig_type=std_logic lab=f1_n}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l_M1Fn_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l_M1Fn_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l_M1Fn_B sig_type=std_logic lab=vss}
T {footer, wide to keep gain} 980 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 900 0 0 {name=M1Hn L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l_M1Hn_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l_M1Hn_G sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l_M1Hn_D sig_type=std_logic lab=h1_n}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l_M1Hn_B sig_type=std_logic lab=vdd}
T {header, HVT to cut power-down leakage} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=M1Zn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l_M1Zn_D sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l_M1Zn_G sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l_M1Zn_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l_M1Zn_B sig_type=std_logic lab=vss}
T {parks a1 and g1 low when off} 1500 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 900 0 0 {name=M2Nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 870 0 1 {name=l_M2Nn_D sig_type=std_logic lab=a2_n}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l_M2Nn_G sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} 1840 930 0 1 {name=l_M2Nn_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 900 0 1 {name=l_M2Nn_B sig_type=std_logic lab=vss}
T {LVT, input biased at mid-supply} 1760 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 900 0 0 {name=M2Pn L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l_M2Pn_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l_M2Pn_G sig_type=std_logic lab=a1_n}
C {devices/lab_pin.sym} 2100 930 0 1 {name=l_M2Pn_D sig_type=std_logic lab=a2_n}
C {devices/lab_pin.sym} 2100 900 0 1 {name=l_M2Pn_B sig_type=std_logic lab=vdd}
T {LVT, input biased at mid-supply} 2020 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 900 0 0 {name=M3Nn L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 870 0 1 {name=l_M3Nn_D sig_type=std_logic lab=a3_n}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l_M3Nn_G sig_type=std_logic lab=a2_n}
C {devices/lab_pin.sym} 2360 930 0 1 {name=l_M3Nn_S sig_type=std_logic lab=k3_n}
C {devices/lab_pin.sym} 2360 900 0 1 {name=l_M3Nn_B sig_type=std_logic lab=vss}
T {stacked, twice the inverter width} 2280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M3Sn L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l_M3Sn_D sig_type=std_logic lab=k3_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_M3Sn_G sig_type=std_logic lab=ndn_n}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l_M3Sn_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l_M3Sn_B sig_type=std_logic lab=vss}
T {opens to hold the output low} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M3Cn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l_M3Cn_D sig_type=std_logic lab=a3_n}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l_M3Cn_G sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l_M3Cn_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l_M3Cn_B sig_type=std_logic lab=vss}
T {holds the output high, static only} 200 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M3Pn L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l_M3Pn_S sig_type=std_logic lab=j3_n}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l_M3Pn_G sig_type=std_logic lab=a2_n}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l_M3Pn_D sig_type=std_logic lab=a3_n}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l_M3Pn_B sig_type=std_logic lab=vdd}
T {stacked, twice the inverter width} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=M3Qn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l_M3Qn_S sig_type=std_logic lab=j3_n}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l_M3Qn_G sig_type=std_logic lab=ndn_n}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l_M3Qn_D sig_type=std_logic lab=a3_n}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l_M3Qn_B sig_type=std_logic lab=vdd}
T {holds the output low, static only} 720 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M3Rn L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l_M3Rn_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l_M3Rn_G sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l_M3Rn_D sig_type=std_logic lab=j3_n}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l_M3Rn_B sig_type=std_logic lab=vdd}
T {opens to hold the output high} 980 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=M4Nn L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l_M4Nn_D sig_type=std_logic lab=a4_n}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l_M4Nn_G sig_type=std_logic lab=a3_n}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l_M4Nn_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l_M4Nn_B sig_type=std_logic lab=vss}
T {taper, fan-out near 3} 1240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=M4Pn L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l_M4Pn_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l_M4Pn_G sig_type=std_logic lab=a3_n}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l_M4Pn_D sig_type=std_logic lab=a4_n}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l_M4Pn_B sig_type=std_logic lab=vdd}
T {taper, fan-out near 3} 1500 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1200 0 0 {name=M5Nn L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1170 0 1 {name=l_M5Nn_D sig_type=std_logic lab=a5_n}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l_M5Nn_G sig_type=std_logic lab=a4_n}
C {devices/lab_pin.sym} 1840 1230 0 1 {name=l_M5Nn_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 1200 0 1 {name=l_M5Nn_B sig_type=std_logic lab=vss}
T {strong pull-down delays the output fall} 1760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 1200 0 0 {name=M5Pn L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l_M5Pn_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l_M5Pn_G sig_type=std_logic lab=a4_n}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l_M5Pn_D sig_type=std_logic lab=a5_n}
C {devices/lab_pin.sym} 2100 1200 0 1 {name=l_M5Pn_B sig_type=std_logic lab=vdd}
T {weak pull-up, HVT to cut leakage when parked} 2020 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1200 0 0 {name=M6Nn L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 1 {name=l_M6Nn_D sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l_M6Nn_G sig_type=std_logic lab=a5_n}
C {devices/lab_pin.sym} 2360 1230 0 1 {name=l_M6Nn_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 1200 0 1 {name=l_M6Nn_B sig_type=std_logic lab=vss}
T {weak pull-down, crossing near 0.7 vdd} 2280 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M6Pn L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l_M6Pn_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l_M6Pn_G sig_type=std_logic lab=a5_n}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l_M6Pn_D sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l_M6Pn_B sig_type=std_logic lab=vdd}
T {strong pull-up, about 80 fF load} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MIEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l_MIEN_D sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l_MIEN_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l_MIEN_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l_MIEN_B sig_type=std_logic lab=vss}
T {minimum size, static control} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1800 0 0 {name=MIEP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l_MIEP_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l_MIEP_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 280 1830 0 1 {name=l_MIEP_D sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 280 1800 0 1 {name=l_MIEP_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=MISN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l_MISN_D sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l_MISN_G sig_type=std_logic lab=lo_state}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l_MISN_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l_MISN_B sig_type=std_logic lab=vss}
T {minimum size, static control} 460 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1800 0 0 {name=MISP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l_MISP_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l_MISP_G sig_type=std_logic lab=lo_state}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l_MISP_D sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 800 1800 0 1 {name=l_MISP_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1800 0 0 {name=MHHNA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l_MHHNA_D sig_type=std_logic lab=hold_hi}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l_MHHNA_G sig_type=std_logic lab=lo_hold}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l_MHHNA_S sig_type=std_logic lab=k_hh}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l_MHHNA_B sig_type=std_logic lab=vss}
T {held with lo_p high} 980 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1800 0 0 {name=MHHNB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l_MHHNB_D sig_type=std_logic lab=k_hh}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l_MHHNB_G sig_type=std_logic lab=lo_state}
C {devices/lab_pin.sym} 1320 1830 0 1 {name=l_MHHNB_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l_MHHNB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1800 0 0 {name=MHHPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1770 0 1 {name=l_MHHPA_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l_MHHPA_G sig_type=std_logic lab=lo_hold}
C {devices/lab_pin.sym} 1580 1830 0 1 {name=l_MHHPA_D sig_type=std_logic lab=hold_hi}
C {devices/lab_pin.sym} 1580 1800 0 1 {name=l_MHHPA_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1800 0 0 {name=MHHPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1770 0 1 {name=l_MHHPB_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1800 0 0 {name=l_MHHPB_G sig_type=std_logic lab=lo_state}
C {devices/lab_pin.sym} 1840 1830 0 1 {name=l_MHHPB_D sig_type=std_logic lab=hold_hi}
C {devices/lab_pin.sym} 1840 1800 0 1 {name=l_MHHPB_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1800 0 0 {name=MHLNA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 1 {name=l_MHLNA_D sig_type=std_logic lab=hold_lo}
C {devices/lab_pin.sym} 2060 1800 0 0 {name=l_MHLNA_G sig_type=std_logic lab=lo_hold}
C {devices/lab_pin.sym} 2100 1830 0 1 {name=l_MHLNA_S sig_type=std_logic lab=k_hl}
C {devices/lab_pin.sym} 2100 1800 0 1 {name=l_MHLNA_B sig_type=std_logic lab=vss}
T {held with lo_p low} 2020 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1800 0 0 {name=MHLNB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1770 0 1 {name=l_MHLNB_D sig_type=std_logic lab=k_hl}
C {devices/lab_pin.sym} 2320 1800 0 0 {name=l_MHLNB_G sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 2360 1830 0 1 {name=l_MHLNB_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 1800 0 1 {name=l_MHLNB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MHLPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l_MHLPA_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l_MHLPA_G sig_type=std_logic lab=lo_hold}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l_MHLPA_D sig_type=std_logic lab=hold_lo}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l_MHLPA_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 2100 0 0 {name=MHLPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2070 0 1 {name=l_MHLPB_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 2100 0 0 {name=l_MHLPB_G sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 280 2130 0 1 {name=l_MHLPB_D sig_type=std_logic lab=hold_lo}
C {devices/lab_pin.sym} 280 2100 0 1 {name=l_MHLPB_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 2100 0 0 {name=MUPNA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 1 {name=l_MUPNA_D sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l_MUPNA_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 2130 0 1 {name=l_MUPNA_S sig_type=std_logic lab=k_up}
C {devices/lab_pin.sym} 540 2100 0 1 {name=l_MUPNA_B sig_type=std_logic lab=vss}
T {lo_p high when off or held high} 460 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2100 0 0 {name=MUPNB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2070 0 1 {name=l_MUPNB_D sig_type=std_logic lab=k_up}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l_MUPNB_G sig_type=std_logic lab=hold_hi}
C {devices/lab_pin.sym} 800 2130 0 1 {name=l_MUPNB_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 2100 0 1 {name=l_MUPNB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2100 0 0 {name=MUPPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2070 0 1 {name=l_MUPPA_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l_MUPPA_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 2130 0 1 {name=l_MUPPA_D sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 1060 2100 0 1 {name=l_MUPPA_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2100 0 0 {name=MUPPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2070 0 1 {name=l_MUPPB_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l_MUPPB_G sig_type=std_logic lab=hold_hi}
C {devices/lab_pin.sym} 1320 2130 0 1 {name=l_MUPPB_D sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 1320 2100 0 1 {name=l_MUPPB_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2100 0 0 {name=MUNNA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2070 0 1 {name=l_MUNNA_D sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1540 2100 0 0 {name=l_MUNNA_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1580 2130 0 1 {name=l_MUNNA_S sig_type=std_logic lab=k_un}
C {devices/lab_pin.sym} 1580 2100 0 1 {name=l_MUNNA_B sig_type=std_logic lab=vss}
T {lo_n high when off or held low} 1500 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2100 0 0 {name=MUNNB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2070 0 1 {name=l_MUNNB_D sig_type=std_logic lab=k_un}
C {devices/lab_pin.sym} 1800 2100 0 0 {name=l_MUNNB_G sig_type=std_logic lab=hold_lo}
C {devices/lab_pin.sym} 1840 2130 0 1 {name=l_MUNNB_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 2100 0 1 {name=l_MUNNB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2100 0 0 {name=MUNPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2070 0 1 {name=l_MUNPA_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 2100 0 0 {name=l_MUNPA_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2100 2130 0 1 {name=l_MUNPA_D sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 2100 2100 0 1 {name=l_MUNPA_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 2100 0 0 {name=MUNPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2070 0 1 {name=l_MUNPB_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 2100 0 0 {name=l_MUNPB_G sig_type=std_logic lab=hold_lo}
C {devices/lab_pin.sym} 2360 2130 0 1 {name=l_MUNPB_D sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 2360 2100 0 1 {name=l_MUNPB_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MDPNA L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l_MDPNA_D sig_type=std_logic lab=ndn_p}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l_MDPNA_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l_MDPNA_S sig_type=std_logic lab=k_dp}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l_MDPNA_B sig_type=std_logic lab=vss}
T {lo_p low when held low} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2400 0 0 {name=MDPNB L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2370 0 1 {name=l_MDPNB_D sig_type=std_logic lab=k_dp}
C {devices/lab_pin.sym} 240 2400 0 0 {name=l_MDPNB_G sig_type=std_logic lab=lo_hold}
C {devices/lab_pin.sym} 280 2430 0 1 {name=l_MDPNB_S sig_type=std_logic lab=m_dp}
C {devices/lab_pin.sym} 280 2400 0 1 {name=l_MDPNB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 2400 0 0 {name=MDPNC L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l_MDPNC_D sig_type=std_logic lab=m_dp}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l_MDPNC_G sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 540 2430 0 1 {name=l_MDPNC_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2400 0 1 {name=l_MDPNC_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 2400 0 0 {name=MDPPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l_MDPPA_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l_MDPPA_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l_MDPPA_D sig_type=std_logic lab=ndn_p}
C {devices/lab_pin.sym} 800 2400 0 1 {name=l_MDPPA_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2400 0 0 {name=MDPPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l_MDPPB_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l_MDPPB_G sig_type=std_logic lab=lo_hold}
C {devices/lab_pin.sym} 1060 2430 0 1 {name=l_MDPPB_D sig_type=std_logic lab=ndn_p}
C {devices/lab_pin.sym} 1060 2400 0 1 {name=l_MDPPB_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2400 0 0 {name=MDPPC L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2370 0 1 {name=l_MDPPC_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l_MDPPC_G sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1320 2430 0 1 {name=l_MDPPC_D sig_type=std_logic lab=ndn_p}
C {devices/lab_pin.sym} 1320 2400 0 1 {name=l_MDPPC_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2400 0 0 {name=MDNNA L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2370 0 1 {name=l_MDNNA_D sig_type=std_logic lab=ndn_n}
C {devices/lab_pin.sym} 1540 2400 0 0 {name=l_MDNNA_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1580 2430 0 1 {name=l_MDNNA_S sig_type=std_logic lab=k_dn}
C {devices/lab_pin.sym} 1580 2400 0 1 {name=l_MDNNA_B sig_type=std_logic lab=vss}
T {lo_n low when held high} 1500 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2400 0 0 {name=MDNNB L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2370 0 1 {name=l_MDNNB_D sig_type=std_logic lab=k_dn}
C {devices/lab_pin.sym} 1800 2400 0 0 {name=l_MDNNB_G sig_type=std_logic lab=lo_hold}
C {devices/lab_pin.sym} 1840 2430 0 1 {name=l_MDNNB_S sig_type=std_logic lab=m_dn}
C {devices/lab_pin.sym} 1840 2400 0 1 {name=l_MDNNB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2400 0 0 {name=MDNNC L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2370 0 1 {name=l_MDNNC_D sig_type=std_logic lab=m_dn}
C {devices/lab_pin.sym} 2060 2400 0 0 {name=l_MDNNC_G sig_type=std_logic lab=lo_state}
C {devices/lab_pin.sym} 2100 2430 0 1 {name=l_MDNNC_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 2400 0 1 {name=l_MDNNC_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 2400 0 0 {name=MDNPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2370 0 1 {name=l_MDNPA_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 2400 0 0 {name=l_MDNPA_G sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2360 2430 0 1 {name=l_MDNPA_D sig_type=std_logic lab=ndn_n}
C {devices/lab_pin.sym} 2360 2400 0 1 {name=l_MDNPA_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MDNPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l_MDNPB_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l_MDNPB_G sig_type=std_logic lab=lo_hold}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l_MDNPB_D sig_type=std_logic lab=ndn_n}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l_MDNPB_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 2700 0 0 {name=MDNPC L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2670 0 1 {name=l_MDNPC_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 2700 0 0 {name=l_MDNPC_G sig_type=std_logic lab=lo_state}
C {devices/lab_pin.sym} 280 2730 0 1 {name=l_MDNPC_D sig_type=std_logic lab=ndn_n}
C {devices/lab_pin.sym} 280 2700 0 1 {name=l_MDNPC_B sig_type=std_logic lab=vdd}
