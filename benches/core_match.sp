algmix_core input match, core alone
* ======================================================================
* core_match.sp: S11 of the drawn core with L_in, replica bias and loads
* ======================================================================
* The core (extracted, when signoff runs it) with what surrounds it in
* the macro, built here from kit devices: the bias cell's mirrors and its
* CG, CS and bleeder replicas fed from a 20 uA bench reference, the mixer
* load's bleeders and load resistors, and the 8.2 nH L_in of Q 8. The quad is held in each
* LO state through 50 ohm, as the LO buffer's last inverters hold it.
* AC 2 V behind 50 ohm is an incident wave of 1 V, so S11 = v(rf_dc) - 1.

.param vdd=1.8
.param lin_h=8.2n
.param lin_q=8
.param jn='0.29'

vsup     vdd     0  {vdd}

* ----------------------------------------------------------------------
* Core and its surroundings, one copy per LO state
* ----------------------------------------------------------------------

.subckt core_tb rf_in lo_ps lo_ns vdd
* the 20 uA bench reference and the bias cell's mirrors: 160 uA into the
* pMOS master, 240 and 120 uA to the CG and CS replicas, 150 uA from the
* bleeder replica
iref     vdd    nref   20u
xmref    nref   nref   0     0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8
+ ad='4*2*jn' as='5*2*jn' pd='2*4*(2+jn)' ps='2*5*(2+jn)'
xmpm     vrefp  nref   0     0 sky130_fd_pr__nfet_01v8 L=1 W=128 nf=64
+ ad='32*2*jn' as='33*2*jn' pd='2*32*(2+jn)' ps='2*33*(2+jn)'
xmnbl    bl_d   nref   0     0 sky130_fd_pr__nfet_01v8 L=1 W=120 nf=60
+ ad='30*2*jn' as='31*2*jn' pd='2*30*(2+jn)' ps='2*31*(2+jn)'
xmpref   vrefp  vrefp  vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=16
+ ad='8*4*jn' as='9*4*jn' pd='2*8*(4+jn)' ps='2*9*(4+jn)'
xmpcg    cg_d   vrefp  vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=24
+ ad='12*4*jn' as='13*4*jn' pd='2*12*(4+jn)' ps='2*13*(4+jn)'
xmpcs    cs_d   vrefp  vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=12
+ ad='6*4*jn' as='7*4*jn' pd='2*6*(4+jn)' ps='2*7*(4+jn)'
* CG replica (W/10 with the L_in drop) and CS replica (W/20), as in bias
xmrcg    cg_d   cg_d   cg_s  0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
+ ad='2*2*jn' as='3*2*jn' pd='2*2*(2+jn)' ps='2*3*(2+jn)'
xrrcg    0      cg_s   0 sky130_fd_pr__res_high_po_5p73 L=1.4
xrfcg    vb_cg  cg_d   0 sky130_fd_pr__res_high_po_0p35 L=14
xcfcg    vb_cg  0        sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xmrcs    cs_d   cs_d   0     0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
+ ad='2*2*jn' as='3*2*jn' pd='2*2*(2+jn)' ps='2*3*(2+jn)'
xrfcs    vb_cs  cs_d   0 sky130_fd_pr__res_high_po_0p35 L=14
xcfcs    vb_cs  0        sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* bleeder replica and the two bleeders of mixer_load
xrrbl1   bl_r1  vdd    0 sky130_fd_pr__res_high_po_1p41 L=8.3
xrrbl2   bl_s   bl_r1  0 sky130_fd_pr__res_high_po_1p41 L=8.3
xmrbl    bl_d   bl_d   bl_s bl_s sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8
+ ad='4*5*jn' as='5*5*jn' pd='2*4*(5+jn)' ps='2*5*(5+jn)'
xrfbl    vbp    bl_d   0 sky130_fd_pr__res_high_po_0p35 L=14
xcfbl    vbp    vdd      sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xrdega   bl_sa  vdd    0 sky130_fd_pr__res_high_po_1p41 L=8.3
xmba     node_a vbp    bl_sa bl_sa sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16
+ ad='8*5*jn' as='9*5*jn' pd='2*8*(5+jn)' ps='2*9*(5+jn)'
xrdegb   bl_sb  vdd    0 sky130_fd_pr__res_high_po_1p41 L=8.3
xmbb     node_b vbp    bl_sb bl_sb sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16
+ ad='8*5*jn' as='9*5*jn' pd='2*8*(5+jn)' ps='2*9*(5+jn)'
* mixer loads and IF capacitors
xrlp     mix_p  vdd    0 sky130_fd_pr__res_high_po_5p73 L=3.3
xrln     mix_n  vdd    0 sky130_fd_pr__res_high_po_5p73 L=3.3
xcifp    mix_n  mix_p    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
xcifn    mix_p  mix_n    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
* LO held through 50 ohm
rlop     lo_ps  lo_p   50
rlon     lo_ns  lo_n   50
* L_in of Q 8 at 2.44 GHz, which returns the CG current to vss
lin      rf_in  lin_r  {lin_h}
rin      lin_r  0      {2*3.14159265*2.44e9*lin_h/lin_q}
xcore    rf_in vb_cg vb_cs lo_p lo_n node_a node_b mix_p mix_n 0 algmix_core
.ends core_tb

vhigh    high    0  {vdd}
vlow     low     0  0

vrf1     rf_src1 0  dc 0 ac 2
rrf1     rf_src1 rf_dc1 50
cdc1     rf_dc1  rf_in1 100p
xtb1     rf_in1  high low vdd core_tb

vrf2     rf_src2 0  dc 0 ac 2
rrf2     rf_src2 rf_dc2 50
cdc2     rf_dc2  rf_in2 100p
xtb2     rf_in2  low high vdd core_tb

* ----------------------------------------------------------------------
* Reflection over the band, the worse state
* ----------------------------------------------------------------------

es1      s1a  0  rf_dc1 0 1
vs1      s1a  s11_1 dc 0 ac 1
es2      s2a  0  rf_dc2 0 1
vs2      s2a  s11_2 dc 0 ac 1
rs1      s11_1 0 1meg
rs2      s11_2 0 1meg

.ac lin 21 2.40g 2.4835g
.save v(s11_1) v(s11_2)

.meas ac s11_1m max vm(s11_1)
.meas ac s11_2m max vm(s11_2)
.meas ac s11_db   param='20*log10(max(s11_1m,s11_2m))'

.end
