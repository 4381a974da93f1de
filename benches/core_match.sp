algmix_core input match, core alone
* ======================================================================
* core_match.sp: S11 of the drawn core with L_in, bias and loads
* ======================================================================
* The core (extracted, when signoff runs it) with the cells that surround
* it in the macro: the bias cell fed from the platform's mirror with 2 pF
* of line, the mixer load, and the 8.2 nH L_in of Q 8. The quad is held
* in each LO state through 50 ohm, as the LO buffer's last inverters
* hold it. AC 2 V behind 50 ohm is an incident wave of 1 V, so
* S11 = v(rf_dc) - 1.

.include ../build/sim/bias.spice
.include ../build/sim/mixer_load.spice
.include platform_iref.spice

.param vdd=1.8
.param lin_h=8.2n
.param lin_q=8

vsup     vdd     0  {vdd}

* ----------------------------------------------------------------------
* Core and its surroundings, one copy per LO state
* ----------------------------------------------------------------------

.subckt core_tb rf_in lo_ps lo_ns vdd
xref     iref   platform_iref
xbias    vdd 0 iref vdd 0 vb_cg vb_cs vbp_bleed vbn_vga vbp_vga vbg_vga bias
xload    vdd 0 vbp_bleed node_a node_b mix_p mix_n mixer_load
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
