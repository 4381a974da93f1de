algmix power-down current with LO and clock running
* ======================================================================
* powerdown.sp: supply current with enable low, whole circuit
* ======================================================================

.include ../spice/algmix.spice
.include ../spice/sequencer_rtl.spice
.include platform_iref.spice

.param vdd=1.8

vsup     vdd     0  {vdd}
vclk     clk_src 0  pulse(0 {vdd} 5n 0.5n 0.5n 14.75n 31.25n)
rclk     clk_src clk 50
vrst     rst_n   0  {vdd}
ven      en      0  0
vrf      rf_src  0  0
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p    $ off-chip DC block, so the source takes none of the CG current
vlop     lop_src 0  sin(0 0.4 2.30g)
vlon     lon_src 0  sin(0 -0.4 2.30g)
rlop     lop_src lo_in_p 50
rlon     lon_src lo_in_n 50
xref     iref    platform_iref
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
* The platform reference has its own supply, so vsup carries only the
* macro's current, and iref_ua is the pin current that the macro returns
* to vss. Both are averaged over two clock periods after the first edges.

.options klu
.tran 10p 100n 0 10p
.save i(vsup) i(v.xref.vpin)
.meas tran isup    avg i(vsup) from=37.5n to=100n
.meas tran idd_ua  param='-isup*1e6'
.meas tran ipin    avg i(v.xref.vpin) from=37.5n to=100n
.meas tran iref_ua param='ipin*1e6'

.end
