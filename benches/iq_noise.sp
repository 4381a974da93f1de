algmix_iq DSB noise figure estimate of each branch, two phases held
* ======================================================================
* iq_noise.sp: held-pair .noise runs for the per-branch NF
* ======================================================================
* ngspice has no periodic noise analysis, so this is an estimate. Two
* adjacent phases are held on in each of the four states, so every
* mixer output carries its running DC current, and the RF terms are
* read at 2.44 GHz at each branch's mixer output. The IF chains are
* read at 140 MHz on their own copy, driven by a current at the mixer
* outputs. measure.iq_noise refers the static factors through the
* branch commutation gain that this deck measures at its own corner.
* Two switches held on one node pass each other's channel noise, which
* the running pulses do only near their edges, so the switches' share
* of each static run is written out and weighted by their gm over the
* running LO.

.include ../spice/algmix_iq_analog.spice
.include platform_iref.spice

.param vdd=1.8

vsup     vdd     0  {vdd}
ven      en      0  {vdd}
vfc      fc      0  0
vctl     vctl    0  {vdd}
vrange   range   0  {vdd}

* ----------------------------------------------------------------------
* Whole circuit, running and then held
* ----------------------------------------------------------------------
* The source resistor is noiseless, so inoise holds every other source
* and F = 1 + inoise^2 / (4 k 290 K 50 ohm).

xref_a   iref_a  platform_iref
vrf_a    rf_src_a 0 dc 0 ac 1
rrf_a    rf_src_a rf_dc_a 50 noisy=0
cdc_a    rf_dc_a  rf_in_a 100p
vloip    loip_src 0 sin(0  0.4 2.30g 0 0 0)
vloin    loin_src 0 sin(0 -0.4 2.30g 0 0 0)
vloqp    loqp_src 0 sin(0  0.4 2.30g 0 0 -90)
vloqn    loqn_src 0 sin(0 -0.4 2.30g 0 0 -90)
rloip    loip_src lo_i_p 50
rloin    loin_src lo_i_n 50
rloqp    loqp_src lo_q_p 50
rloqn    loqn_src lo_q_n 50
vhold    lo_hold   0 0
vstate1  lo_state1 0 0
vstate0  lo_state0 0 0
xa vdd 0 rf_in_a lo_i_p lo_i_n lo_q_p lo_q_n lo_hold lo_state1 lo_state0 vctl range iref_a en fc
+ if_i_p_a if_i_n_a if_q_p_a if_q_n_a algmix_iq_analog
rloadi_a if_i_p_a if_i_n_a 2k
cloadi_a if_i_p_a if_i_n_a 0.5p
rloadq_a if_q_p_a if_q_n_a 2k
cloadq_a if_q_p_a if_q_n_a 0.5p

* ----------------------------------------------------------------------
* Quad drive for the commutation gain
* ----------------------------------------------------------------------
* bquad pushes 50 uA at 2.44 GHz through the running quads; iquad and
* the iload sources carry the AC into the held quads and into each
* branch's load. All are noiseless and zero at the operating point.

bdrive   quad_drive 0  v=50u*sin(2*pi*2.44e9*time)
bquad    xa.node_b xa.node_a i=v(quad_drive)
iquad    xa.node_b xa.node_a dc 0 ac 0
iloadi   xa.mix_i_n xa.mix_i_p dc 0 ac 0
iloadq   xa.mix_q_n xa.mix_q_p dc 0 ac 0

* ----------------------------------------------------------------------
* IF chains alone
* ----------------------------------------------------------------------
* The bleeders return to a bench source in place of the quads, so their
* noise, already in the RF terms, stays out of this copy's outputs.
* Each mixer output carries the drains of two held switches and its
* route.

xref_c   iref_c  platform_iref
xbias_c  vdd 0 iref_c en fc vb_cg_c vb_cs_c vbp_bleed_c vbn_vga_c vbp_vga_c vbg_vga_c bias
vnode_c  node_c  0  0.7
xload_c  vdd 0 vbp_bleed_c node_c node_c mix_i_p_c mix_i_n_c mix_q_p_c mix_q_n_c iq_load
xvgai_c  vdd 0 mix_i_p_c mix_i_n_c if_i_p_c if_i_n_c vctl range fc en vbn_vga_c vbp_vga_c vbg_vga_c vga
xvgaq_c  vdd 0 mix_q_p_c mix_q_n_c if_q_p_c if_q_n_c vctl range fc en vbn_vga_c vbp_vga_c vbg_vga_c vga
iin_i    mix_i_n_c mix_i_p_c dc 0 ac 1
iin_q    mix_q_n_c mix_q_p_c dc 0 ac 1
cq_ip    mix_i_p_c 0  40f
cq_in    mix_i_n_c 0  40f
cq_qp    mix_q_p_c 0  40f
cq_qn    mix_q_n_c 0  40f
rloadi_c if_i_p_c if_i_n_c 2k
cloadi_c if_i_p_c if_i_n_c 0.5p
rloadq_c if_q_p_c if_q_n_c 2k
cloadq_c if_q_p_c if_q_n_c 0.5p
cgc      vb_cg_c 0  1p
cgs      vb_cs_c 0  1p

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------
* Every analysis is here, so the deck has no dot analyses. The LO runs
* first for the switched transfer. Then each held state gives its held
* quad transfer and the RF noise of each branch. The loads are read in
* the last state, the IF chains at the end.

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
* the switches' gm over the run sets the weight of their noise
save v(vdd) v(quad_drive) v(xa.mix_i_p) v(xa.mix_i_n) v(xa.mix_q_p) v(xa.mix_q_n)
save @m.xa.xcore.xma0_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xma0_2.msky130_fd_pr__nfet_01v8[gm]
save @m.xa.xcore.xma90_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xma90_2.msky130_fd_pr__nfet_01v8[gm]
save @m.xa.xcore.xma180_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xma180_2.msky130_fd_pr__nfet_01v8[gm]
save @m.xa.xcore.xma270_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xma270_2.msky130_fd_pr__nfet_01v8[gm]
save @m.xa.xcore.xmb0_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb0_2.msky130_fd_pr__nfet_01v8[gm]
save @m.xa.xcore.xmb90_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb90_2.msky130_fd_pr__nfet_01v8[gm]
save @m.xa.xcore.xmb180_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb180_2.msky130_fd_pr__nfet_01v8[gm]
save @m.xa.xcore.xmb270_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb270_2.msky130_fd_pr__nfet_01v8[gm]
tran 2p 48n 0 4p
wrdata iq_noise_quad.dat v(quad_drive) v(xa.mix_i_p) v(xa.mix_i_n) v(xa.mix_q_p) v(xa.mix_q_n)
wrdata iq_noise_gm.dat @m.xa.xcore.xma0_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xma0_2.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xma90_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xma90_2.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xma180_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xma180_2.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xma270_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xma270_2.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb0_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb0_2.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb90_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb90_2.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb180_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb180_2.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb270_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xcore.xmb270_2.msky130_fd_pr__nfet_01v8[gm]
save all
let supply = v(vdd)[0]
set supply = "$&supply"
alter vhold dc = $supply

* held levels of the first state, beside the running ones that
* iq_conversion prints
alter vstate1 dc = 0
alter vstate0 dc = 0
op
echo "held_node_a_v = $&v(xa.node_a)"
echo "held_node_b_v = $&v(xa.node_b)"
echo "held_mix_i_p_v = $&v(xa.mix_i_p)"
echo "held_mix_q_p_v = $&v(xa.mix_q_p)"

* vectors live in their analysis' plot, so each is used at once
foreach state 0 1 2 3
  let level = $supply * floor($state / 2)
  alter vstate1 dc = $&level
  let level = $supply * ($state - 2 * floor($state / 2))
  alter vstate0 dc = $&level
  alter vrf_a acmag = 0
  alter iquad acmag = 1
  ac lin 1 2.44g 2.44g
  let i_re = real(v(xa.mix_i_p) - v(xa.mix_i_n))
  let i_im = imag(v(xa.mix_i_p) - v(xa.mix_i_n))
  let q_re = real(v(xa.mix_q_p) - v(xa.mix_q_n))
  let q_im = imag(v(xa.mix_q_p) - v(xa.mix_q_n))
  echo "quad $state $&i_re $&i_im $&q_re $&q_im"
  alter iquad acmag = 0
  let g0 = @m.xa.xcore.xma0_1.msky130_fd_pr__nfet_01v8[gm] + @m.xa.xcore.xma0_2.msky130_fd_pr__nfet_01v8[gm]
  let g1 = @m.xa.xcore.xma90_1.msky130_fd_pr__nfet_01v8[gm] + @m.xa.xcore.xma90_2.msky130_fd_pr__nfet_01v8[gm]
  let g2 = @m.xa.xcore.xma180_1.msky130_fd_pr__nfet_01v8[gm] + @m.xa.xcore.xma180_2.msky130_fd_pr__nfet_01v8[gm]
  let g3 = @m.xa.xcore.xma270_1.msky130_fd_pr__nfet_01v8[gm] + @m.xa.xcore.xma270_2.msky130_fd_pr__nfet_01v8[gm]
  let g4 = @m.xa.xcore.xmb0_1.msky130_fd_pr__nfet_01v8[gm] + @m.xa.xcore.xmb0_2.msky130_fd_pr__nfet_01v8[gm]
  let g5 = @m.xa.xcore.xmb90_1.msky130_fd_pr__nfet_01v8[gm] + @m.xa.xcore.xmb90_2.msky130_fd_pr__nfet_01v8[gm]
  let g6 = @m.xa.xcore.xmb180_1.msky130_fd_pr__nfet_01v8[gm] + @m.xa.xcore.xmb180_2.msky130_fd_pr__nfet_01v8[gm]
  let g7 = @m.xa.xcore.xmb270_1.msky130_fd_pr__nfet_01v8[gm] + @m.xa.xcore.xmb270_2.msky130_fd_pr__nfet_01v8[gm]
  echo "held_gm $state $&g0 $&g1 $&g2 $&g3 $&g4 $&g5 $&g6 $&g7"
  alter vrf_a acmag = 1
  noise v(xa.mix_i_p, xa.mix_i_n) vrf_a dec 1 2.44g 2.44g 1
  echo "static $state 0 $&inoise_spectrum $&onoise_spectrum"
  write iq_noise_static_{$state}_0.raw all
  noise v(xa.mix_q_p, xa.mix_q_n) vrf_a dec 1 2.44g 2.44g 1
  echo "static $state 1 $&inoise_spectrum $&onoise_spectrum"
  write iq_noise_static_{$state}_1.raw all
end

* loads of the held quads, in the last state
alter vrf_a acmag = 0
alter iloadi acmag = 1
ac lin 1 2.44g 2.44g
let load_re = real(v(xa.mix_i_p) - v(xa.mix_i_n))
let load_im = imag(v(xa.mix_i_p) - v(xa.mix_i_n))
echo "load 0 2.44e9 $&load_re $&load_im"
ac lin 1 140meg 140meg
let load_re = real(v(xa.mix_i_p) - v(xa.mix_i_n))
let load_im = imag(v(xa.mix_i_p) - v(xa.mix_i_n))
echo "load 0 1.4e8 $&load_re $&load_im"
alter iloadi acmag = 0
alter iloadq acmag = 1
ac lin 1 2.44g 2.44g
let load_re = real(v(xa.mix_q_p) - v(xa.mix_q_n))
let load_im = imag(v(xa.mix_q_p) - v(xa.mix_q_n))
echo "load 1 2.44e9 $&load_re $&load_im"
ac lin 1 140meg 140meg
let load_re = real(v(xa.mix_q_p) - v(xa.mix_q_n))
let load_im = imag(v(xa.mix_q_p) - v(xa.mix_q_n))
echo "load 1 1.4e8 $&load_re $&load_im"
alter iloadq acmag = 0

* IF chains alone
alter iin_q acmag = 0
noise v(if_i_p_c, if_i_n_c) iin_i dec 1 140meg 140meg
echo "chain 0 1.4e8 1 $&inoise_spectrum $&onoise_spectrum"
noise v(mix_i_p_c, mix_i_n_c) iin_i dec 1 140meg 140meg
echo "chain 0 1.4e8 0 $&inoise_spectrum $&onoise_spectrum"
noise v(mix_i_p_c, mix_i_n_c) iin_i dec 1 2.44g 2.44g
echo "chain 0 2.44e9 0 $&inoise_spectrum $&onoise_spectrum"
alter iin_i acmag = 0
alter iin_q acmag = 1
noise v(if_q_p_c, if_q_n_c) iin_q dec 1 140meg 140meg
echo "chain 1 1.4e8 1 $&inoise_spectrum $&onoise_spectrum"
noise v(mix_q_p_c, mix_q_n_c) iin_q dec 1 140meg 140meg
echo "chain 1 1.4e8 0 $&inoise_spectrum $&onoise_spectrum"
noise v(mix_q_p_c, mix_q_n_c) iin_q dec 1 2.44g 2.44g
echo "chain 1 2.44e9 0 $&inoise_spectrum $&onoise_spectrum"
.endc

.end
