v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch: reference mirrors, replicas, filters, switches
------------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=fc}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=vb_cg}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=vb_cs}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=vbp_bleed}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=vbn_vga}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=vbp_vga}
C {devices/opin.sym} -300 400 0 0 {name=p11 lab=vbg_vga}
T {control inverters} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MENP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {minimum inverter, static load} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MENN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MFCP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 140 0 0 {name=l10 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 20 140 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {minimum inverter, static load} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MFCN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l13 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 20 270 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l16 sig_type=std_logic lab=vss}
T {minimum inverter} 60 230 0 0 0.2 0.2 {}
T {reference diode and pMOS master} 400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MREF L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l17 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {diode on the pin, 2.5 uA per 2 um finger, L 1 for match} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=MPM L=1 W=120.4 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l36 sig_type=std_logic lab=pm_d}
C {devices/lab_pin.sym} 380 180 0 0 {name=l37 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 210 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 180 0 0 {name=l39 sig_type=std_logic lab=vss}
T {150 uA charges the pMOS gates, 1/1.06 for MREF at one V_GS} 460 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MPREF L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 320 0 0 {name=l41 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 420 350 0 0 {name=l42 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 420 320 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {10 uA per 4 um finger} 460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 460 0 0 {name=MPREFPD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 460 0 0 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 490 0 0 {name=l46 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 420 460 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {pMOS mirrors off in power-down} 460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 380 0 0 {name=MSWDP L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 380 0 0 {name=l302 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 410 0 0 {name=l303 sig_type=std_logic lab=en_sw}
C {devices/lab_pin.sym} 20 380 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {HVT, parked off in power-down, drives 0.5 pF} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MSWDN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l305 sig_type=std_logic lab=en_sw}
C {devices/lab_pin.sym} -20 480 0 0 {name=l306 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 510 0 0 {name=l307 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l308 sig_type=std_logic lab=vss}
T {turns the switches off within 1 ns} 60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MSWPM L=0.15 W=105 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 10 0 0 {name=l309 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 380 40 0 0 {name=l310 sig_type=std_logic lab=en_sw}
C {devices/lab_pin.sym} 420 70 0 0 {name=l311 sig_type=std_logic lab=pm_d}
C {devices/lab_pin.sym} 420 40 0 0 {name=l312 sig_type=std_logic lab=vss}
T {opens the master leg in power-down, 5 mV at ss_hot} 460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 420 0 0 {name=MSWBL L=0.15 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 390 0 0 {name=l313 sig_type=std_logic lab=bl_d}
C {devices/lab_pin.sym} 1980 420 0 0 {name=l314 sig_type=std_logic lab=en_sw}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l315 sig_type=std_logic lab=nbl_d}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l316 sig_type=std_logic lab=vss}
T {opens the replica leg in power-down, 5 mV at ss_hot} 2060 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 40 0 0 {name=MSWVP L=0.15 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 10 0 0 {name=l317 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 3980 40 0 0 {name=l318 sig_type=std_logic lab=en_sw}
C {devices/lab_pin.sym} 4020 70 0 0 {name=l319 sig_type=std_logic lab=nvp_d}
C {devices/lab_pin.sym} 4020 40 0 0 {name=l320 sig_type=std_logic lab=vss}
T {opens the replica leg in power-down, 5 mV at ss_hot} 4060 30 0 0 0.2 0.2 {}
T {pMOS mirror outputs, 10 uA per finger} 800 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPCG L=0.5 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l49 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l50 sig_type=std_logic lab=cg_d}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {240 uA into the CG replica} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 40 0 0 {name=MPCS L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 10 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 40 0 0 {name=l53 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 820 70 0 0 {name=l54 sig_type=std_logic lab=cs_d}
C {devices/lab_pin.sym} 820 40 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {120 uA into the CS replica} 860 30 0 0 0.2 0.2 {}
T {CG replica, 1/10 of the CG} 1200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MRCG L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l56 sig_type=std_logic lab=cg_d}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l57 sig_type=std_logic lab=cg_d}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l58 sig_type=std_logic lab=cg_s}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l59 sig_type=std_logic lab=vss}
T {CG W/10, same L and finger width} 1260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 40 0 0 {name=RRCG L=1.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 10 0 0 {name=l60 sig_type=std_logic lab=cg_s}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l62 sig_type=std_logic lab=vss}
T {152 ohm, ten times the L_in series R} 1230 30 0 0 0.2 0.2 {}
T {CS replica, 1/30 of the CS (1/20 in algmix_iq)} 1600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MRCS L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l63 sig_type=std_logic lab=cs_d}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l64 sig_type=std_logic lab=cs_d}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l66 sig_type=std_logic lab=vss}
T {8 um at 120 uA: 3.0 mA in the 240 um CS at its V_DS} 1660 -110 0 0 0.2 0.2 {}
T {bleeder replica, 40 um at 0.15 mA sets vbp_bleed} 2000 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MNBL L=1 W=113.4 nf=57 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l67 sig_type=std_logic lab=nbl_d}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l68 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l70 sig_type=std_logic lab=vss}
T {141 uA, low V_dsat for 0.18 V at ss_cold, 1/1.06 as MPM} 2060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 40 0 0 {name=MRBL L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 10 0 0 {name=l71 sig_type=std_logic lab=bl_s}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l72 sig_type=std_logic lab=bl_d}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l73 sig_type=std_logic lab=bl_d}
C {devices/lab_pin.sym} 2020 40 0 0 {name=l74 sig_type=std_logic lab=bl_s}
T {bleeder W/2, body on source like the bleeders} 2060 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 180 0 0 {name=RRBL1 L=8.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 150 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 210 0 0 {name=l76 sig_type=std_logic lab=bl_r1}
C {devices/lab_pin.sym} 1980 180 0 0 {name=l77 sig_type=std_logic lab=vss}
T {two bleeder degeneration units in series} 2030 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 280 0 0 {name=RRBL2 L=8.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 250 0 0 {name=l78 sig_type=std_logic lab=bl_r1}
C {devices/lab_pin.sym} 2000 310 0 0 {name=l79 sig_type=std_logic lab=bl_s}
C {devices/lab_pin.sym} 1980 280 0 0 {name=l80 sig_type=std_logic lab=vss}
T {RC filters, fast-charge gates, power-down clamps} 2400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -100 0 0 {name=RFVB_CG L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -130 0 0 {name=l81 sig_type=std_logic lab=cg_d}
C {devices/lab_pin.sym} 2400 -70 0 0 {name=l82 sig_type=std_logic lab=vb_cg}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l83 sig_type=std_logic lab=vss}
T {about 20 kohm, corner near 2 MHz with both MIMs} 2430 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 40 0 0 {name=MFNVB_CG L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 10 0 0 {name=l84 sig_type=std_logic lab=cg_d}
C {devices/lab_pin.sym} 2380 40 0 0 {name=l85 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l86 sig_type=std_logic lab=vb_cg}
C {devices/lab_pin.sym} 2420 40 0 0 {name=l87 sig_type=std_logic lab=vss}
T {fast-charge gate, LVT to pass 0.9 V at ss_cold} 2460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 180 0 0 {name=MFPVB_CG L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l88 sig_type=std_logic lab=cg_d}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l89 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l90 sig_type=std_logic lab=vb_cg}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {fast-charge gate, LVT p side} 2460 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 320 0 0 {name=CFVB_CG W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 290 0 0 {name=l92 sig_type=std_logic lab=vb_cg}
C {devices/lab_pin.sym} 2400 350 0 0 {name=l93 sig_type=std_logic lab=vss}
T {1.8 pF filter capacitor} 2430 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 460 0 0 {name=MPDVB_CG L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l94 sig_type=std_logic lab=vb_cg}
C {devices/lab_pin.sym} 2380 460 0 0 {name=l95 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2420 490 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 460 0 0 {name=l97 sig_type=std_logic lab=vss}
T {holds the gate at vss in power-down} 2460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 -100 0 0 {name=RFVB_CS L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -130 0 0 {name=l98 sig_type=std_logic lab=cs_d}
C {devices/lab_pin.sym} 2800 -70 0 0 {name=l99 sig_type=std_logic lab=vb_cs}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l100 sig_type=std_logic lab=vss}
T {about 20 kohm} 2830 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 40 0 0 {name=MFNVB_CS L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 10 0 0 {name=l101 sig_type=std_logic lab=cs_d}
C {devices/lab_pin.sym} 2780 40 0 0 {name=l102 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l103 sig_type=std_logic lab=vb_cs}
C {devices/lab_pin.sym} 2820 40 0 0 {name=l104 sig_type=std_logic lab=vss}
T {fast-charge gate, LVT to pass 0.9 V at ss_cold} 2860 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 180 0 0 {name=MFPVB_CS L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 150 0 0 {name=l105 sig_type=std_logic lab=cs_d}
C {devices/lab_pin.sym} 2780 180 0 0 {name=l106 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 2820 210 0 0 {name=l107 sig_type=std_logic lab=vb_cs}
C {devices/lab_pin.sym} 2820 180 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {fast-charge gate, LVT p side} 2860 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 320 0 0 {name=CFVB_CS W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 290 0 0 {name=l109 sig_type=std_logic lab=vb_cs}
C {devices/lab_pin.sym} 2800 350 0 0 {name=l110 sig_type=std_logic lab=vss}
T {1.8 pF filter capacitor} 2830 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 460 0 0 {name=MPDVB_CS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l111 sig_type=std_logic lab=vb_cs}
C {devices/lab_pin.sym} 2780 460 0 0 {name=l112 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2820 490 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 460 0 0 {name=l114 sig_type=std_logic lab=vss}
T {holds the gate at vss in power-down} 2860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 -100 0 0 {name=RFVBP_BLEED L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -130 0 0 {name=l115 sig_type=std_logic lab=bl_d}
C {devices/lab_pin.sym} 3200 -70 0 0 {name=l116 sig_type=std_logic lab=vbp_bleed}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l117 sig_type=std_logic lab=vss}
T {about 20 kohm, capacitor to vdd} 3230 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 40 0 0 {name=MFNVBP_BLEED L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 10 0 0 {name=l118 sig_type=std_logic lab=bl_d}
C {devices/lab_pin.sym} 3180 40 0 0 {name=l119 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 3220 70 0 0 {name=l120 sig_type=std_logic lab=vbp_bleed}
C {devices/lab_pin.sym} 3220 40 0 0 {name=l121 sig_type=std_logic lab=vss}
T {fast-charge gate, LVT to pass 0.9 V at ss_cold} 3260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 180 0 0 {name=MFPVBP_BLEED L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 150 0 0 {name=l122 sig_type=std_logic lab=bl_d}
C {devices/lab_pin.sym} 3180 180 0 0 {name=l123 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 3220 210 0 0 {name=l124 sig_type=std_logic lab=vbp_bleed}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l125 sig_type=std_logic lab=vdd}
T {fast-charge gate, LVT p side} 3260 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 320 0 0 {name=CFVBP_BLEED W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 290 0 0 {name=l126 sig_type=std_logic lab=vbp_bleed}
C {devices/lab_pin.sym} 3200 350 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {1.8 pF filter capacitor} 3230 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 460 0 0 {name=MPDVBP_BLEED L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 460 0 0 {name=l129 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3220 490 0 0 {name=l130 sig_type=std_logic lab=vbp_bleed}
C {devices/lab_pin.sym} 3220 460 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {holds the gate at vdd in power-down} 3260 450 0 0 0.2 0.2 {}
T {VGA replicas} 3600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -100 0 0 {name=MPTL L=0.5 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -130 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l133 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 3620 -70 0 0 {name=l134 sig_type=std_logic lab=tl_g}
C {devices/lab_pin.sym} 3620 -100 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {200 uA, charges 5 pF of tail gates fast} 3660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 1200 0 0 {name=RRTL1 L=6.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1170 0 0 {name=l136 sig_type=std_logic lab=tl_g}
C {devices/lab_pin.sym} 3600 1230 0 0 {name=l137 sig_type=std_logic lab=tl_d}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l138 sig_type=std_logic lab=vss}
T {four tail shift units in parallel} 3630 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3660 1200 0 0 {name=RRTL2 L=6.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3660 1170 0 0 {name=l139 sig_type=std_logic lab=tl_g}
C {devices/lab_pin.sym} 3660 1230 0 0 {name=l140 sig_type=std_logic lab=tl_d}
C {devices/lab_pin.sym} 3640 1200 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3720 1200 0 0 {name=RRTL3 L=6.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3720 1170 0 0 {name=l142 sig_type=std_logic lab=tl_g}
C {devices/lab_pin.sym} 3720 1230 0 0 {name=l143 sig_type=std_logic lab=tl_d}
C {devices/lab_pin.sym} 3700 1200 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3780 1200 0 0 {name=RRTL4 L=6.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 1170 0 0 {name=l145 sig_type=std_logic lab=tl_g}
C {devices/lab_pin.sym} 3780 1230 0 0 {name=l146 sig_type=std_logic lab=tl_d}
C {devices/lab_pin.sym} 3760 1200 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 180 0 0 {name=MRTL L=0.5 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l148 sig_type=std_logic lab=tl_d}
C {devices/lab_pin.sym} 3580 180 0 0 {name=l149 sig_type=std_logic lab=tl_g}
C {devices/lab_pin.sym} 3620 210 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 180 0 0 {name=l151 sig_type=std_logic lab=vss}
T {four tail fingers at 50 uA each} 3660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -100 0 0 {name=MNVP L=1 W=99.4 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -130 0 0 {name=l152 sig_type=std_logic lab=nvp_d}
C {devices/lab_pin.sym} 3980 -100 0 0 {name=l153 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 4020 -70 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -100 0 0 {name=l155 sig_type=std_logic lab=vss}
T {124 uA, 15.5 uA for each replica finger, 1/1.06 as MPM} 4060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 1400 0 0 {name=RRVPD1 L=27.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1370 0 0 {name=l156 sig_type=std_logic lab=vp_d}
C {devices/lab_pin.sym} 3600 1430 0 0 {name=l157 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l158 sig_type=std_logic lab=vss}
T {eight drain shift units in parallel} 3630 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3660 1400 0 0 {name=RRVPD2 L=27.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3660 1370 0 0 {name=l159 sig_type=std_logic lab=vp_d}
C {devices/lab_pin.sym} 3660 1430 0 0 {name=l160 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 3640 1400 0 0 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3720 1400 0 0 {name=RRVPD3 L=27.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3720 1370 0 0 {name=l162 sig_type=std_logic lab=vp_d}
C {devices/lab_pin.sym} 3720 1430 0 0 {name=l163 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 3700 1400 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3780 1400 0 0 {name=RRVPD4 L=27.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 1370 0 0 {name=l165 sig_type=std_logic lab=vp_d}
C {devices/lab_pin.sym} 3780 1430 0 0 {name=l166 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 3760 1400 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 1400 0 0 {name=RRVPD5 L=27.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 1370 0 0 {name=l168 sig_type=std_logic lab=vp_d}
C {devices/lab_pin.sym} 3840 1430 0 0 {name=l169 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 3820 1400 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3900 1400 0 0 {name=RRVPD6 L=27.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 1370 0 0 {name=l171 sig_type=std_logic lab=vp_d}
C {devices/lab_pin.sym} 3900 1430 0 0 {name=l172 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 3880 1400 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 1400 0 0 {name=RRVPD7 L=27.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 1370 0 0 {name=l174 sig_type=std_logic lab=vp_d}
C {devices/lab_pin.sym} 3960 1430 0 0 {name=l175 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 3940 1400 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4020 1400 0 0 {name=RRVPD8 L=27.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4020 1370 0 0 {name=l177 sig_type=std_logic lab=vp_d}
C {devices/lab_pin.sym} 4020 1430 0 0 {name=l178 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 4000 1400 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 180 0 0 {name=MRVP L=0.25 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 150 0 0 {name=l180 sig_type=std_logic lab=vp_s}
C {devices/lab_pin.sym} 3980 180 0 0 {name=l181 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 4020 210 0 0 {name=l182 sig_type=std_logic lab=vp_d}
C {devices/lab_pin.sym} 4020 180 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {eight bleeder fingers} 4060 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 1600 0 0 {name=RRVPS1 L=23.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1570 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3600 1630 0 0 {name=l185 sig_type=std_logic lab=vp_s}
C {devices/lab_pin.sym} 3580 1600 0 0 {name=l186 sig_type=std_logic lab=vss}
T {eight degeneration units in parallel} 3630 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3660 1600 0 0 {name=RRVPS2 L=23.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3660 1570 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3660 1630 0 0 {name=l188 sig_type=std_logic lab=vp_s}
C {devices/lab_pin.sym} 3640 1600 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3720 1600 0 0 {name=RRVPS3 L=23.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3720 1570 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 1630 0 0 {name=l191 sig_type=std_logic lab=vp_s}
C {devices/lab_pin.sym} 3700 1600 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3780 1600 0 0 {name=RRVPS4 L=23.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 1570 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3780 1630 0 0 {name=l194 sig_type=std_logic lab=vp_s}
C {devices/lab_pin.sym} 3760 1600 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3840 1600 0 0 {name=RRVPS5 L=23.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 1570 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3840 1630 0 0 {name=l197 sig_type=std_logic lab=vp_s}
C {devices/lab_pin.sym} 3820 1600 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3900 1600 0 0 {name=RRVPS6 L=23.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 1570 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3900 1630 0 0 {name=l200 sig_type=std_logic lab=vp_s}
C {devices/lab_pin.sym} 3880 1600 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3960 1600 0 0 {name=RRVPS7 L=23.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 1570 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3960 1630 0 0 {name=l203 sig_type=std_logic lab=vp_s}
C {devices/lab_pin.sym} 3940 1600 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4020 1600 0 0 {name=RRVPS8 L=23.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4020 1570 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 1630 0 0 {name=l206 sig_type=std_logic lab=vp_s}
C {devices/lab_pin.sym} 4000 1600 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -100 0 0 {name=MPGT L=0.5 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -130 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4380 -100 0 0 {name=l209 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 4420 -70 0 0 {name=l210 sig_type=std_logic lab=gt_g}
C {devices/lab_pin.sym} 4420 -100 0 0 {name=l211 sig_type=std_logic lab=vdd}
T {320 uA, charges both 3.2 pF couplings within fc} 4460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 40 0 0 {name=MRGT L=0.25 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4420 10 0 0 {name=l212 sig_type=std_logic lab=gt_g}
C {devices/lab_pin.sym} 4380 40 0 0 {name=l213 sig_type=std_logic lab=gt_g}
C {devices/lab_pin.sym} 4420 70 0 0 {name=l214 sig_type=std_logic lab=gt_s}
C {devices/lab_pin.sym} 4420 40 0 0 {name=l215 sig_type=std_logic lab=vss}
T {eight input pair fingers at 40 uA each} 4460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 1800 0 0 {name=RRGT1 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1770 0 0 {name=l216 sig_type=std_logic lab=gt_s}
C {devices/lab_pin.sym} 3600 1830 0 0 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 1800 0 0 {name=l218 sig_type=std_logic lab=vss}
T {eight level-shift units in parallel} 3630 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3660 1800 0 0 {name=RRGT2 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3660 1770 0 0 {name=l219 sig_type=std_logic lab=gt_s}
C {devices/lab_pin.sym} 3660 1830 0 0 {name=l220 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3640 1800 0 0 {name=l221 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3720 1800 0 0 {name=RRGT3 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3720 1770 0 0 {name=l222 sig_type=std_logic lab=gt_s}
C {devices/lab_pin.sym} 3720 1830 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3700 1800 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3780 1800 0 0 {name=RRGT4 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 1770 0 0 {name=l225 sig_type=std_logic lab=gt_s}
C {devices/lab_pin.sym} 3780 1830 0 0 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3760 1800 0 0 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3840 1800 0 0 {name=RRGT5 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 1770 0 0 {name=l228 sig_type=std_logic lab=gt_s}
C {devices/lab_pin.sym} 3840 1830 0 0 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 1800 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3900 1800 0 0 {name=RRGT6 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 1770 0 0 {name=l231 sig_type=std_logic lab=gt_s}
C {devices/lab_pin.sym} 3900 1830 0 0 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 1800 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 1800 0 0 {name=RRGT7 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 1770 0 0 {name=l234 sig_type=std_logic lab=gt_s}
C {devices/lab_pin.sym} 3960 1830 0 0 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3940 1800 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4020 1800 0 0 {name=RRGT8 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4020 1770 0 0 {name=l237 sig_type=std_logic lab=gt_s}
C {devices/lab_pin.sym} 4020 1830 0 0 {name=l238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4000 1800 0 0 {name=l239 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4800 -100 0 0 {name=RFVBN_VGA L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 -130 0 0 {name=l240 sig_type=std_logic lab=tl_g}
C {devices/lab_pin.sym} 4800 -70 0 0 {name=l241 sig_type=std_logic lab=vbn_vga}
C {devices/lab_pin.sym} 4780 -100 0 0 {name=l242 sig_type=std_logic lab=vss}
T {about 20 kohm} 4830 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 40 0 0 {name=MFNVBN_VGA L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 10 0 0 {name=l243 sig_type=std_logic lab=tl_g}
C {devices/lab_pin.sym} 4780 40 0 0 {name=l244 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 4820 70 0 0 {name=l245 sig_type=std_logic lab=vbn_vga}
C {devices/lab_pin.sym} 4820 40 0 0 {name=l246 sig_type=std_logic lab=vss}
T {fast-charge gate, LVT to pass 0.9 V at ss_cold} 4860 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 180 0 0 {name=MFPVBN_VGA L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 150 0 0 {name=l247 sig_type=std_logic lab=tl_g}
C {devices/lab_pin.sym} 4780 180 0 0 {name=l248 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 4820 210 0 0 {name=l249 sig_type=std_logic lab=vbn_vga}
C {devices/lab_pin.sym} 4820 180 0 0 {name=l250 sig_type=std_logic lab=vdd}
T {fast-charge gate, LVT p side} 4860 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 320 0 0 {name=CFVBN_VGA W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 290 0 0 {name=l251 sig_type=std_logic lab=vbn_vga}
C {devices/lab_pin.sym} 4800 350 0 0 {name=l252 sig_type=std_logic lab=vss}
T {1.8 pF filter capacitor} 4830 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 460 0 0 {name=MPDVBN_VGA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 430 0 0 {name=l253 sig_type=std_logic lab=vbn_vga}
C {devices/lab_pin.sym} 4780 460 0 0 {name=l254 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4820 490 0 0 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 460 0 0 {name=l256 sig_type=std_logic lab=vss}
T {holds the gate at vss in power-down} 4860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5200 -100 0 0 {name=RFVBP_VGA L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5200 -130 0 0 {name=l257 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 5200 -70 0 0 {name=l258 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 5180 -100 0 0 {name=l259 sig_type=std_logic lab=vss}
T {about 20 kohm, capacitor to vdd} 5230 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 40 0 0 {name=MFNVBP_VGA L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5220 10 0 0 {name=l260 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 5180 40 0 0 {name=l261 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 5220 70 0 0 {name=l262 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 5220 40 0 0 {name=l263 sig_type=std_logic lab=vss}
T {fast-charge gate, LVT to pass 0.9 V at ss_cold} 5260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 180 0 0 {name=MFPVBP_VGA L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5220 150 0 0 {name=l264 sig_type=std_logic lab=vp_g}
C {devices/lab_pin.sym} 5180 180 0 0 {name=l265 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 5220 210 0 0 {name=l266 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 5220 180 0 0 {name=l267 sig_type=std_logic lab=vdd}
T {fast-charge gate, LVT p side} 5260 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 320 0 0 {name=CFVBP_VGA W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 290 0 0 {name=l268 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 5200 350 0 0 {name=l269 sig_type=std_logic lab=vdd}
T {1.8 pF filter capacitor} 5230 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 460 0 0 {name=MPDVBP_VGA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 430 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5180 460 0 0 {name=l271 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5220 490 0 0 {name=l272 sig_type=std_logic lab=vbp_vga}
C {devices/lab_pin.sym} 5220 460 0 0 {name=l273 sig_type=std_logic lab=vdd}
T {holds the gate at vdd in power-down} 5260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 -100 0 0 {name=RFVBG_VGA L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5600 -130 0 0 {name=l274 sig_type=std_logic lab=gt_g}
C {devices/lab_pin.sym} 5600 -70 0 0 {name=l275 sig_type=std_logic lab=vbg_vga}
C {devices/lab_pin.sym} 5580 -100 0 0 {name=l276 sig_type=std_logic lab=vss}
T {about 20 kohm, gates 16 and 32 um for 9 pF} 5630 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 40 0 0 {name=MFNVBG_VGA L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 10 0 0 {name=l277 sig_type=std_logic lab=gt_g}
C {devices/lab_pin.sym} 5580 40 0 0 {name=l278 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 5620 70 0 0 {name=l279 sig_type=std_logic lab=vbg_vga}
C {devices/lab_pin.sym} 5620 40 0 0 {name=l280 sig_type=std_logic lab=vss}
T {fast-charge gate, LVT to pass 0.9 V at ss_cold} 5660 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 180 0 0 {name=MFPVBG_VGA L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 150 0 0 {name=l281 sig_type=std_logic lab=gt_g}
C {devices/lab_pin.sym} 5580 180 0 0 {name=l282 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 5620 210 0 0 {name=l283 sig_type=std_logic lab=vbg_vga}
C {devices/lab_pin.sym} 5620 180 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {fast-charge gate, LVT p side} 5660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 320 0 0 {name=CFVBG_VGA W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 290 0 0 {name=l285 sig_type=std_logic lab=vbg_vga}
C {devices/lab_pin.sym} 5600 350 0 0 {name=l286 sig_type=std_logic lab=vss}
T {1.8 pF filter capacitor} 5630 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 460 0 0 {name=MPDVBG_VGA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 430 0 0 {name=l287 sig_type=std_logic lab=vbg_vga}
C {devices/lab_pin.sym} 5580 460 0 0 {name=l288 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 5620 490 0 0 {name=l289 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5620 460 0 0 {name=l290 sig_type=std_logic lab=vss}
T {holds the gate at vss in power-down} 5660 450 0 0 0.2 0.2 {}
