* ======================================================================
* algmix_iq_analog.spice: quadrature analog leaves and wire loads
* ======================================================================

.subckt algmix_iq_analog vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n lo_hold lo_state1 lo_state0
+ vctl range iref en fc if_i_p if_i_n if_q_p if_q_n

* ----------------------------------------------------------------------
* Leaves
* ----------------------------------------------------------------------

xbias  vdd vss iref en fc vb_cg vb_cs vbp_bleed vbn_vga vbp_vga vbg_vga bias
xlo    vdd vss lo_i_p lo_i_n lo_q_p lo_q_n en fc lo_hold lo_state0 lo_state1 p0 p90 p180 p270 lo_quad
xcore  rf_in vb_cg vb_cs p0 p90 p180 p270 node_a node_b mix_i_p mix_i_n mix_q_p mix_q_n vss algmix_iq_core
xload  vdd vss vbp_bleed node_a node_b mix_i_p mix_i_n mix_q_p mix_q_n iq_load
xvgai  vdd vss mix_i_p mix_i_n if_i_p if_i_n vctl range fc en vbn_vga vbp_vga vbg_vga vga
xvgaq  vdd vss mix_q_p mix_q_n if_q_p if_q_n vctl range fc en vbn_vga vbp_vga vbg_vga vga

* ----------------------------------------------------------------------
* Input inductor, off the macro
* ----------------------------------------------------------------------
* As in algmix_analog: an ideal L with the series R of Q 8 at 2.44 GHz,
* which also returns the CG current to vss.

.param lin_h  = 8.2n
.param lin_q  = 8
lin    rf_in   lin_r  {lin_h}
rin    lin_r   vss    {2*3.14159265*2.44e9*lin_h/lin_q}

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
* node_a and node_b run about 50 um of 0.4 um met2 to the bleeders. The
* four pulse lines cross from lo_quad to the two quads, about 120 um
* each. The mixer outputs reach the loads and their VGA beside the core.
* The VGA bias lines and vctl and range reach both VGAs, about 300 um.

cw_na    node_a   vss  5f
cw_nb    node_b   vss  5f
cw_p0    p0       vss  25f
cw_p90   p90      vss  25f
cw_p180  p180     vss  25f
cw_p270  p270     vss  25f
cw_mixip mix_i_p  vss  20f
cw_mixin mix_i_n  vss  20f
cw_mixqp mix_q_p  vss  20f
cw_mixqn mix_q_n  vss  20f
cw_ifip  if_i_p   vss  30f
cw_ifin  if_i_n   vss  30f
cw_ifqp  if_q_p   vss  30f
cw_ifqn  if_q_n   vss  30f
cw_vbcg  vb_cg    vss  10f
cw_vbcs  vb_cs    vss  10f
cw_vbpb  vbp_bleed vss 10f
cw_vbnv  vbn_vga  vss  30f
cw_vbpv  vbp_vga  vss  30f
cw_vbgv  vbg_vga  vss  30f
cw_vctl  vctl     vss  30f
cw_range range    vss  30f

.ends algmix_iq_analog
