algmix wake-up with its sequencer, two enable phases
* ======================================================================
* wake.sp: enable to settled gain, whole circuit with sequencer
* ======================================================================

.include ../spice/algmix.spice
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
vlop     lop_src 0  sin(0 0.4 2.30g)
vlon     lon_src 0  sin(0 -0.4 2.30g)
rlop     lop_src lo_in_p 50
rlon     lon_src lo_in_n 50
xref     iref    platform_iref cline={ref_cline} ton={ref_ton}
vctl     vctl    0  {vdd}
vrange   range   0  {vdd}
vhold    lo_hold 0  0
vstate   lo_state 0 0

xdut vdd 0 rf_in lo_in_p lo_in_n lo_hold lo_state vctl range iref en clk rst_n if_p if_n ready algmix

rload    if_p    if_n 2k
cload    if_p    if_n 0.5p
cready   ready   0  20f

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The table is printed every 20 ps for measure.wake, which reads the
* IF envelope over one-period windows and the RF pin tone at the end.
* An 8 ps step limit gives the gain within 0.05 dB of a 4 ps one.

.options interp
.options klu
.tran 20p 332.8n 0 8p
.print tran v(en) v(ready) v(rf_in) v(if_p) v(if_n)

.end
