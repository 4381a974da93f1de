algmix_iq wake-up with the shared sequencer, two enable phases
* ======================================================================
* iq_wake.sp: enable to settled I and Q gain, with sequencer
* ======================================================================

.include ../spice/algmix_iq.spice
.include ../spice/sequencer_rtl.spice
.include platform_iref.spice

.param vdd=1.8
.param vrf_pk={2*sqrt(2*50*1e-3*10**(-40/10))}
.param ref_cline=2p
.param ref_ton=0

* ----------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------
* clk rises through vdd/2 at 5.25 ns + k 31.25 ns. rst_n is low for the
* first 3 ns. The first wake starts from cold 1 ns before the edge at
* 5.25 ns, so fc is released at the earliest. The second starts 1 ns
* after the edge at 161.5 ns, after 18 ns of power-down, so fc is
* released at the latest. Each wake ends after ready has risen, and the
* last three IF periods, read for the final gain, follow the settling by
* more than 15 ns.

vsup     vdd     0  {vdd}
vclk     clk_src 0  pulse(0 {vdd} 5n 0.5n 0.5n 14.75n 31.25n)
rclk     clk_src clk 50
vrst     rst_src 0  pwl(0 0 3n 0 3.5n {vdd})
rrst     rst_src rst_n 50
ven      en_src  0  pwl(0 0 4n 0 4.5n {vdd} 144n {vdd} 144.5n 0 162.25n 0 162.75n {vdd})
ren      en_src  en 50

vrf      rf_src  0  sin(0 {vrf_pk} 2.44g)
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p    $ off-chip DC block, so the source takes none of the CG current
vloip    loip_src 0 sin(0  0.4 2.30g 0 0 0)
vloin    loin_src 0 sin(0 -0.4 2.30g 0 0 0)
vloqp    loqp_src 0 sin(0  0.4 2.30g 0 0 -90)
vloqn    loqn_src 0 sin(0 -0.4 2.30g 0 0 -90)
rloip    loip_src lo_i_p 50
rloin    loin_src lo_i_n 50
rloqp    loqp_src lo_q_p 50
rloqn    loqn_src lo_q_n 50
xref     iref    platform_iref cline={ref_cline} ton={ref_ton}
vctl     vctl    0  {vdd}
vrange   range   0  {vdd}
vhold    lo_hold 0  0
vstate1  lo_state1 0 0
vstate0  lo_state0 0 0

xdut vdd 0 rf_in lo_i_p lo_i_n lo_q_p lo_q_n lo_hold lo_state1 lo_state0 vctl range iref en clk rst_n
+ if_i_p if_i_n if_q_p if_q_n ready algmix_iq

rloadi   if_i_p  if_i_n 2k
cloadi   if_i_p  if_i_n 0.5p
rloadq   if_q_p  if_q_n 2k
cloadq   if_q_p  if_q_n 0.5p
cready   ready   0  20f

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The table is printed every 20 ps for measure.wake, which reads the
* IF envelope of each branch over one-period windows and the RF pin tone at the end.
* An 8 ps step limit gives the gain within 0.05 dB of a 4 ps one.

.options interp
.options klu
.tran 20p 332.8n 0 8p
.print tran v(en) v(ready) v(rf_in) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.end
