algmix LO-to-IF feedthrough, no RF, with mismatch
* ======================================================================
* feedthrough.sp: LO tone at the IF output, untrimmed
* ======================================================================

.include ../spice/algmix_analog.spice
.include platform_iref.spice

.param vdd=1.8
* mismatch marker, each sample's seed comes from sign-off
.param mc_mm_switch=1

vsup     vdd     0  {vdd}
vrf      rf_src  0  0
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p    $ off-chip DC block, so the source takes none of the CG current
vlop     lop_src 0  sin(0 0.4 2.30g)
vlon     lon_src 0  sin(0 -0.4 2.30g)
rlop     lop_src lo_in_p 50
rlon     lon_src lo_in_n 50
xref     iref    platform_iref
vctl     vctl    0  {vdd}
ven      en      0  {vdd}
vfc      fc      0  0
vhold    lo_hold 0  0
vstate   lo_state 0 0
vrange   range   0  {vdd}

xdut vdd 0 rf_in lo_in_p lo_in_n lo_hold lo_state vctl range iref en fc if_p if_n algmix_analog

rload    if_p    if_n 2k
cload    if_p    if_n 0.5p

* ----------------------------------------------------------------------
* LO tone over 20 ns, 46 LO periods
* ----------------------------------------------------------------------

bloi     loi  0  v=v(if_p,if_n)*cos(2*pi*2.30e9*time)
bloq     loq  0  v=v(if_p,if_n)*sin(2*pi*2.30e9*time)

.options klu
.tran 8p 30n 0 8p
.save v(if_p) v(if_n) v(loi) v(loq)
.meas tran lo_i integ v(loi) from=10n to=30n
.meas tran lo_q integ v(loq) from=10n to=30n
.meas tran lo_if_dbv param='20*log10(sqrt(lo_i**2+lo_q**2)/10n)'

.end
