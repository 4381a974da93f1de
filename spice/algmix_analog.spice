* ======================================================================
* algmix_analog.spice: analog leaves, input inductor, wire loads
* ======================================================================

.subckt algmix_analog vdd vss rf_in lo_in_p lo_in_n lo_hold lo_state vctl range iref en fc if_p if_n

* ----------------------------------------------------------------------
* Leaves
* ----------------------------------------------------------------------

xbias  vdd vss iref en fc vb_cg vb_cs vbp_bleed vbn_vga vbp_vga vbg_vga bias
xlo    vdd vss lo_in_p lo_in_n en lo_hold lo_state lo_p lo_n lo_buffer
xcore  rf_in vb_cg vb_cs lo_p lo_n node_a node_b mix_p mix_n vss algmix_core
xload  vdd vss vbp_bleed node_a node_b mix_p mix_n mixer_load
xvga   vdd vss mix_p mix_n if_p if_n vctl range fc en vbn_vga vbp_vga vbg_vga vga

* ----------------------------------------------------------------------
* Input inductor, off the drawn core
* ----------------------------------------------------------------------
* The kit has no inductor model, so L_in is an ideal L with the series
* R that gives Q 8 at 2.44 GHz. It also returns the CG current to vss.

.param lin_h  = 8.2n
.param lin_q  = 8
lin    rf_in   lin_r  {lin_h}
rin    lin_r   vss    {2*3.14159265*2.44e9*lin_h/lin_q}

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
* Routes between blocks at the top level, beside the extracted
* capacitance that the core's own nets carry. node_a and node_b leave
* the core for the bleeders in mixer_load, placed against the core's
* node side: about 50 um of 0.4 um met2 at 0.1 fF/um with its fringe.

cw_na    node_a  vss  5f
cw_nb    node_b  vss  5f
cw_lop   lo_p    vss  25f
cw_lon   lo_n    vss  25f
cw_mixp  mix_p   vss  20f
cw_mixn  mix_n   vss  20f
cw_ifp   if_p    vss  30f
cw_ifn   if_n    vss  30f

.ends algmix_analog
