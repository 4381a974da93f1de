algmix noise contributions by device, quad held static
* ======================================================================
* noise_contrib.sp: per-device noise for the NF breakdown
* ======================================================================
* The circuit and the analyses are those of noise.sp. The
* contributions are written as ASCII raw files and measure.noise_contrib
* groups them by block. A .print table cuts vector names to 15
* characters, so the analyses run from the control block, each followed
* by its own write. No dot analysis is given, so nothing runs twice.

.include ../spice/algmix_analog.spice

.param vdd=1.8

vsup     vdd     0  {vdd}
ven      en      0  {vdd}
vfc      fc      0  0
vhigh    high    0  {vdd}
vlow     low     0  0
vctl     vctl    0  {vdd}
vrange   range   0  {vdd}

* ----------------------------------------------------------------------
* Whole circuit in each held state
* ----------------------------------------------------------------------

iref_a   vdd     iref_a 20u
vrf_a    rf_src_a 0 dc 0 ac 1
rrf_a    rf_src_a rf_dc_a 50 noisy=0
cdc_a    rf_dc_a  rf_in_a 100p
vlop_a   lop_src_a 0 sin(0 0.4 2.30g)
vlon_a   lon_src_a 0 sin(0 -0.4 2.30g)
rlop_a   lop_src_a lo_in_p_a 50
rlon_a   lon_src_a lo_in_n_a 50
vhold_a  lo_hold_a 0 0
xa vdd 0 rf_in_a lo_in_p_a lo_in_n_a lo_hold_a high vctl range iref_a en fc if_p_a if_n_a algmix_analog
rload_a  if_p_a  if_n_a 2k
cload_a  if_p_a  if_n_a 0.5p

iref_b   vdd     iref_b 20u
vrf_b    rf_src_b 0 dc 0 ac 1
rrf_b    rf_src_b rf_dc_b 50 noisy=0
cdc_b    rf_dc_b  rf_in_b 100p
vlop_b   lo_in_p_b 0 0
vlon_b   lo_in_n_b 0 0
vhold_b  lo_hold_b 0 {vdd}
xb vdd 0 rf_in_b lo_in_p_b lo_in_n_b lo_hold_b low vctl range iref_b en fc if_p_b if_n_b algmix_analog
rload_b  if_p_b  if_n_b 2k
cload_b  if_p_b  if_n_b 0.5p

* ----------------------------------------------------------------------
* Quad drive for the commutation gain, as in noise.sp
* ----------------------------------------------------------------------

bdrive   quad_drive 0  v=50u*sin(2*pi*2.44e9*time)
bquad    xa.node_b xa.node_a i=v(quad_drive)
iquad    xa.node_b xa.node_a dc 0 ac 0
iload    xa.mix_n  xa.mix_p  dc 0 ac 0

* ----------------------------------------------------------------------
* IF chain alone
* ----------------------------------------------------------------------

iref_c   vdd     iref_c 20u
xbias_c  vdd 0 iref_c en fc vb_cg_c vb_cs_c vbp_bleed_c vbn_vga_c vbp_vga_c vbg_vga_c bias
vnode_c  node_c  0  0.7
xload_c  vdd 0 vbp_bleed_c node_c node_c mix_p_c mix_n_c mixer_load
xvga_c   vdd 0 mix_p_c mix_n_c if_p_c if_n_c vctl range fc en vbn_vga_c vbp_vga_c vbg_vga_c vga
iin_c    mix_n_c mix_p_c dc 0 ac 1
cq_p     mix_p_c 0  20f
cq_n     mix_n_c 0  20f
rload_c  if_p_c  if_n_c 2k
cload_c  if_p_c  if_n_c 0.5p
cgc      vb_cg_c 0  1p
cgs      vb_cs_c 0  1p

* ----------------------------------------------------------------------
* Analyses and raw files
* ----------------------------------------------------------------------
* The last argument of noise asks for the per-device summary at every
* point, which is what puts each generator into the plot.

.control
set wr_singlescale
set wr_vecnames
tran 2p 9.5n 0 4p
wrdata noise_quad.dat v(quad_drive) v(xa.mix_p) v(xa.mix_n)
let supply = v(vdd)[0]
alter vhold_a dc = $&supply
alter vrf_a acmag = 0
alter iquad acmag = 1
ac lin 1 2.44g 2.44g
let quad_re = real(v(xa.mix_p) - v(xa.mix_n))
let quad_im = imag(v(xa.mix_p) - v(xa.mix_n))
echo "quad $&quad_re $&quad_im"
alter iquad acmag = 0
alter iload acmag = 1
ac lin 1 2.44g 2.44g
let load_re = real(v(xa.mix_p) - v(xa.mix_n))
let load_im = imag(v(xa.mix_p) - v(xa.mix_n))
echo "load 2.44e9 $&load_re $&load_im"
ac lin 1 140meg 140meg
let load_re = real(v(xa.mix_p) - v(xa.mix_n))
let load_im = imag(v(xa.mix_p) - v(xa.mix_n))
echo "load 1.4e8 $&load_re $&load_im"
alter iload acmag = 0
set filetype=ascii
noise v(xa.mix_p, xa.mix_n) vrf_a dec 1 2.44g 2.44g 1
write static_high.raw all
noise v(xb.mix_p, xb.mix_n) vrf_b dec 1 2.44g 2.44g 1
write static_low.raw all
noise v(if_p_c, if_n_c) iin_c dec 1 140meg 140meg 1
write chain_if.raw all
noise v(mix_p_c, mix_n_c) iin_c dec 1 140meg 140meg 1
write chain_mix.raw all
noise v(mix_p_c, mix_n_c) iin_c dec 1 2.44g 2.44g 1
write chain_rf.raw all
.endc

.end
