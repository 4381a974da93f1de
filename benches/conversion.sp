algmix conversion gain, span, supply current and node headroom
* ======================================================================
* conversion.sp: conversion gain, control span and LO drive
* ======================================================================

.include ../spice/algmix_analog.spice
.include platform_iref.spice

.param vdd=1.8
.param prf_dbm=-40
.param vrf_pk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* RF -40 dBm available behind 50 ohm, LO 0.4 V peak each side behind
* 50 ohm, both from t = 0 so the first window sees a settled LO

vsup     vdd     0  {vdd}
vrf      rf_src  0  sin(0 {vrf_pk} 2.44g)
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p    $ off-chip DC block, so the source takes none of the CG current
vlop     lop_src 0  sin(0 0.4 2.30g)
vlon     lon_src 0  sin(0 -0.4 2.30g)
rlop     lop_src lo_in_p 50
rlon     lon_src lo_in_n 50
* the reference has its own supply, so idd is the macro's alone
xref     iref    platform_iref
vctl     ctl_src 0  pwl(0 {vdd} 42n {vdd} 43n 0)
rctl     ctl_src vctl 1k
ven      en      0  {vdd}
vfc      fc      0  0
vhold    lo_hold 0  0
vstate   lo_state 0 0
vrange   range   0  {vdd}

xdut vdd 0 rf_in lo_in_p lo_in_n lo_hold lo_state vctl range iref en fc if_p if_n algmix_analog

* IF load, 2 kohm || 0.5 pF differential
rload    if_p    if_n 2k
cload    if_p    if_n 0.5p

* ----------------------------------------------------------------------
* LO state at the quad gates
* ----------------------------------------------------------------------
* u() marks each gate above vdd/2, and their product the time that both
* sides of the quad conduct together.

blohp    lohigh_p 0 v=u(v(xdut.lo_p)-{vdd/2})
blohn    lohigh_n 0 v=u(v(xdut.lo_n)-{vdd/2})
bloboth  loboth   0 v=u(v(xdut.lo_p)-{vdd/2})*u(v(xdut.lo_n)-{vdd/2})

* ----------------------------------------------------------------------
* Tone demodulation
* ----------------------------------------------------------------------
* Each window holds three IF periods (21.43 ns) for the IF tone and
* 52 RF periods (21.31 ns) for the RF tone, so both read clean.

bifi     ifi  0  v=v(if_p,if_n)*cos(2*pi*140e6*time)
bifq     ifq  0  v=v(if_p,if_n)*sin(2*pi*140e6*time)
brfi     rfi  0  v=v(rf_in)*cos(2*pi*2.44e9*time)
brfq     rfq  0  v=v(rf_in)*sin(2*pi*2.44e9*time)

.options klu
.tran 8p 73.6n 0 8p
.save v(if_p) v(if_n) v(rf_in) v(ifi) v(ifq) v(rfi) v(rfq) i(vsup) v(xdut.node_a) v(xdut.node_b)
.save v(xdut.lo_p) v(xdut.lo_n) v(lohigh_p) v(lohigh_n) v(loboth)

* maximum gain from 20 ns
.meas tran if1_i   integ v(ifi) from=20n to=41.428571n
.meas tran if1_q   integ v(ifq) from=20n to=41.428571n
.meas tran rf1_i   integ v(rfi) from=20n to=41.311475n
.meas tran rf1_q   integ v(rfq) from=20n to=41.311475n

* minimum gain from 52 ns, 9 ns after vctl falls
.meas tran if2_i   integ v(ifi) from=52n to=73.428571n
.meas tran if2_q   integ v(ifq) from=52n to=73.428571n
.meas tran rf2_i   integ v(rfi) from=52n to=73.311475n
.meas tran rf2_q   integ v(rfq) from=52n to=73.311475n

.meas tran cg_max_db param='20*log10(sqrt(if1_i**2+if1_q**2)/sqrt(rf1_i**2+rf1_q**2)*21.311475/21.428571)'
.meas tran cg_min_db param='20*log10(sqrt(if2_i**2+if2_q**2)/sqrt(rf2_i**2+rf2_q**2)*21.311475/21.428571)'
.meas tran span_db   param='cg_max_db-cg_min_db'

* LO crossing level, duty, peak and overshoot, 25 to 41.4 ns (37 LO periods)
.meas tran lo_vx1     find v(xdut.lo_p) when v(xdut.lo_p)=v(xdut.lo_n) rise=1 td=25n
.meas tran lo_vx2     find v(xdut.lo_p) when v(xdut.lo_p)=v(xdut.lo_n) fall=1 td=25n
.meas tran lo_cross_v param='max(lo_vx1,lo_vx2)'
.meas tran lo_cross_frac param='lo_cross_v/vdd'
.meas tran lo_dp      avg v(lohigh_p) from=25n to=41.428571n
.meas tran lo_dn      avg v(lohigh_n) from=25n to=41.428571n
.meas tran lo_duty_pct param='100*max(lo_dp,lo_dn)'
.meas tran lo_both    avg v(loboth) from=25n to=41.428571n
.meas tran lo_overlap_pct param='100*lo_both'
.meas tran lo_pmax    max v(xdut.lo_p) from=25n to=41.428571n
.meas tran lo_nmax    max v(xdut.lo_n) from=25n to=41.428571n
.meas tran lo_peak_v  param='max(lo_pmax,lo_nmax)'
.meas tran lo_overshoot_mv param='1e3*(lo_peak_v-vdd)'

* supply current and node headroom at maximum gain
.meas tran isup    avg i(vsup) from=20n to=41.428571n
.meas tran idd_ma  param='-isup*1e3'
.meas tran na_min  min v(xdut.node_a) from=20n to=41.428571n
.meas tran nb_min  min v(xdut.node_b) from=20n to=41.428571n
.meas tran node_min_v param='min(na_min,nb_min)'

.end
