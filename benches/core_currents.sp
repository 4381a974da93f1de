algmix_core DC currents of the drawn core, LO held and running
* ======================================================================
* core_currents.sp: DC path currents of the core, held and running
* ======================================================================
* The core (extracted, when signoff runs it) with the bias cell fed
* from the platform's mirror, the mixer load, L_in and the LO buffer.
* A 0 V source sits in series with each DC pin of the core, so the
* currents of the drawn paths follow from the pins: the CG current
* leaves through rf_in, the CS current through vss, and each side of
* the quad carries its transconductor's current less its bleeder's.
* One copy holds the quad in each LO state; one runs the LO at 2.3 GHz
* and is averaged over 23 LO periods (10 ns) after 20 ns.

.include platform_iref.spice

.param vdd=1.8
.param lin_h=8.2n
.param lin_q=8

vsup     vdd     0  {vdd}
ven      en      0  {vdd}
vfc      fc      0  0
vhigh    high    0  {vdd}
vlow     low     0  0

* ----------------------------------------------------------------------
* Core and its surroundings
* ----------------------------------------------------------------------

.subckt core_tb lo_in_p lo_in_n lo_hold lo_state vdd en fc
xref     iref    platform_iref
xbias    vdd 0 iref en fc vb_cg vb_cs vbp_bleed vbn_vga vbp_vga vbg_vga bias
xlo      vdd 0 lo_in_p lo_in_n en lo_hold lo_state lo_p lo_n lo_buffer
xload    vdd 0 vbp_bleed node_a node_b mix_p mix_n mixer_load
* L_in of Q 8 at 2.44 GHz, which returns the CG current to vss
lin      rf_in   lin_r  {lin_h}
rin      lin_r   0      {2*3.14159265*2.44e9*lin_h/lin_q}
* pin current sense, positive out of the core at rf_in and vss and
* into the core at the others
vrf      rf_core   rf_in     0
vna      node_a    na_core   0
vnb      node_b    nb_core   0
vmp      mix_p     mp_core   0
vmn      mix_n     mn_core   0
vvss     vss_core  0         0
xcore    rf_core vb_cg vb_cs lo_p lo_n na_core nb_core mp_core mn_core vss_core algmix_core
.ends core_tb

* LO held high and low
xhigh    low  low  high high vdd en fc core_tb
xlow     low  low  high low  vdd en fc core_tb

* LO running, 0.4 V peak each side behind 50 ohm
vlop     lop_src 0  sin(0 0.4 2.30g)
vlon     lon_src 0  sin(0 -0.4 2.30g)
rlop     lop_src lo_run_p 50
rlon     lon_src lo_run_n 50
xrun     lo_run_p lo_run_n low low vdd en fc core_tb

.options klu
.tran 8p 30n 0 8p
.save i(v.xhigh.vrf) i(v.xhigh.vna) i(v.xhigh.vnb) i(v.xhigh.vmp) i(v.xhigh.vmn) i(v.xhigh.vvss)
.save i(v.xlow.vrf)  i(v.xlow.vna)  i(v.xlow.vnb)  i(v.xlow.vmp)  i(v.xlow.vmn)  i(v.xlow.vvss)
.save i(v.xrun.vrf)  i(v.xrun.vna)  i(v.xrun.vnb)  i(v.xrun.vmp)  i(v.xrun.vmn)  i(v.xrun.vvss)

* ----------------------------------------------------------------------
* Pin currents, 20 to 30 ns
* ----------------------------------------------------------------------

.meas tran high_rf    avg i(v.xhigh.vrf)  from=20n to=30n
.meas tran high_na    avg i(v.xhigh.vna)  from=20n to=30n
.meas tran high_nb    avg i(v.xhigh.vnb)  from=20n to=30n
.meas tran high_mp    avg i(v.xhigh.vmp)  from=20n to=30n
.meas tran high_mn    avg i(v.xhigh.vmn)  from=20n to=30n
.meas tran high_vss   avg i(v.xhigh.vvss) from=20n to=30n

.meas tran low_rf     avg i(v.xlow.vrf)   from=20n to=30n
.meas tran low_na     avg i(v.xlow.vna)   from=20n to=30n
.meas tran low_nb     avg i(v.xlow.vnb)   from=20n to=30n
.meas tran low_mp     avg i(v.xlow.vmp)   from=20n to=30n
.meas tran low_mn     avg i(v.xlow.vmn)   from=20n to=30n
.meas tran low_vss    avg i(v.xlow.vvss)  from=20n to=30n

.meas tran run_rf     avg i(v.xrun.vrf)   from=20n to=30n
.meas tran run_na     avg i(v.xrun.vna)   from=20n to=30n
.meas tran run_nb     avg i(v.xrun.vnb)   from=20n to=30n
.meas tran run_mp     avg i(v.xrun.vmp)   from=20n to=30n
.meas tran run_mn     avg i(v.xrun.vmn)   from=20n to=30n
.meas tran run_vss    avg i(v.xrun.vvss)  from=20n to=30n

* ----------------------------------------------------------------------
* Path currents in mA
* ----------------------------------------------------------------------
* rf_in_cg and node_a_cg carry the CG current, vss_cs and node_b_cs the
* CS current. A held switch is two units; running, four units carry
* each mix line, each for half of the LO period.

.meas tran held_rf_in_cg_ma     param='1000*max(high_rf, low_rf)'
.meas tran held_vss_cs_ma       param='1000*max(high_vss, low_vss)'
.meas tran held_node_a_quad_ma  param='1000*max(high_rf - high_na, low_rf - low_na)'
.meas tran held_node_b_quad_ma  param='1000*max(high_vss - high_nb, low_vss - low_nb)'
.meas tran held_mix_p_ma        param='1000*max(high_mp, low_mp)'
.meas tran held_mix_n_ma        param='1000*max(high_mn, low_mn)'
.meas tran held_unit_ma         param='1000*max(max(high_mp, low_mp), max(high_mn, low_mn))/2'

.meas tran run_rf_in_cg_ma      param='1000*run_rf'
.meas tran run_vss_cs_ma        param='1000*run_vss'
.meas tran run_node_a_quad_ma   param='1000*(run_rf - run_na)'
.meas tran run_node_b_quad_ma   param='1000*(run_vss - run_nb)'
.meas tran run_mix_p_ma         param='1000*run_mp'
.meas tran run_mix_n_ma         param='1000*run_mn'
.meas tran run_unit_ma          param='1000*max(run_mp, run_mn)/4'

.end
