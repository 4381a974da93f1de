algmix conversion gain against vctl, one range
* ======================================================================
* gain_curve.sp: conversion gain against vctl in seven steps
* ======================================================================

.include ../spice/algmix_analog.spice
.include platform_iref.spice

.param vdd=1.8
.param prf_dbm=-40
.param range_high=1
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
vctl     ctl_src 0  pwl(0 0 42n 0 43n {vdd/6} 74n {vdd/6} 75n {2*vdd/6} 106n {2*vdd/6}
+                       107n {3*vdd/6} 138n {3*vdd/6} 139n {4*vdd/6} 170n {4*vdd/6}
+                       171n {5*vdd/6} 202n {5*vdd/6} 203n {vdd})
rctl     ctl_src vctl 1k
ven      en      0  {vdd}
vfc      fc      0  0
vhold    lo_hold 0  0
vstate   lo_state 0 0
vrange   range   0  {range_high*vdd}

xdut vdd 0 rf_in lo_in_p lo_in_n lo_hold lo_state vctl range iref en fc if_p if_n algmix_analog

* IF load, 2 kohm || 0.5 pF differential
rload    if_p    if_n 2k
cload    if_p    if_n 0.5p

* ----------------------------------------------------------------------
* Tone demodulation
* ----------------------------------------------------------------------
* vctl steps by vdd/6 every 32 ns. Each step settles 10 ns and is read
* over three IF periods (21.43 ns) and 52 RF periods (21.31 ns).

bifi     ifi  0  v=v(if_p,if_n)*cos(2*pi*140e6*time)
bifq     ifq  0  v=v(if_p,if_n)*sin(2*pi*140e6*time)
brfi     rfi  0  v=v(rf_in)*cos(2*pi*2.44e9*time)
brfq     rfq  0  v=v(rf_in)*sin(2*pi*2.44e9*time)

.options klu
.tran 8p 233.6n 0 8p
.save v(if_p) v(if_n) v(rf_in) v(ifi) v(ifq) v(rfi) v(rfq)

.meas tran if1_i integ v(ifi) from=20n to=41.428571n
.meas tran if1_q integ v(ifq) from=20n to=41.428571n
.meas tran rf1_i integ v(rfi) from=20n to=41.311475n
.meas tran rf1_q integ v(rfq) from=20n to=41.311475n
.meas tran vctl_1 param='0*vdd/6'
.meas tran cg_db_1 param='20*log10(sqrt(if1_i**2+if1_q**2)/sqrt(rf1_i**2+rf1_q**2)*21.311475/21.428571)'

.meas tran if2_i integ v(ifi) from=52n to=73.428571n
.meas tran if2_q integ v(ifq) from=52n to=73.428571n
.meas tran rf2_i integ v(rfi) from=52n to=73.311475n
.meas tran rf2_q integ v(rfq) from=52n to=73.311475n
.meas tran vctl_2 param='1*vdd/6'
.meas tran cg_db_2 param='20*log10(sqrt(if2_i**2+if2_q**2)/sqrt(rf2_i**2+rf2_q**2)*21.311475/21.428571)'

.meas tran if3_i integ v(ifi) from=84n to=105.428571n
.meas tran if3_q integ v(ifq) from=84n to=105.428571n
.meas tran rf3_i integ v(rfi) from=84n to=105.311475n
.meas tran rf3_q integ v(rfq) from=84n to=105.311475n
.meas tran vctl_3 param='2*vdd/6'
.meas tran cg_db_3 param='20*log10(sqrt(if3_i**2+if3_q**2)/sqrt(rf3_i**2+rf3_q**2)*21.311475/21.428571)'

.meas tran if4_i integ v(ifi) from=116n to=137.428571n
.meas tran if4_q integ v(ifq) from=116n to=137.428571n
.meas tran rf4_i integ v(rfi) from=116n to=137.311475n
.meas tran rf4_q integ v(rfq) from=116n to=137.311475n
.meas tran vctl_4 param='3*vdd/6'
.meas tran cg_db_4 param='20*log10(sqrt(if4_i**2+if4_q**2)/sqrt(rf4_i**2+rf4_q**2)*21.311475/21.428571)'

.meas tran if5_i integ v(ifi) from=148n to=169.428571n
.meas tran if5_q integ v(ifq) from=148n to=169.428571n
.meas tran rf5_i integ v(rfi) from=148n to=169.311475n
.meas tran rf5_q integ v(rfq) from=148n to=169.311475n
.meas tran vctl_5 param='4*vdd/6'
.meas tran cg_db_5 param='20*log10(sqrt(if5_i**2+if5_q**2)/sqrt(rf5_i**2+rf5_q**2)*21.311475/21.428571)'

.meas tran if6_i integ v(ifi) from=180n to=201.428571n
.meas tran if6_q integ v(ifq) from=180n to=201.428571n
.meas tran rf6_i integ v(rfi) from=180n to=201.311475n
.meas tran rf6_q integ v(rfq) from=180n to=201.311475n
.meas tran vctl_6 param='5*vdd/6'
.meas tran cg_db_6 param='20*log10(sqrt(if6_i**2+if6_q**2)/sqrt(rf6_i**2+rf6_q**2)*21.311475/21.428571)'

.meas tran if7_i integ v(ifi) from=212n to=233.428571n
.meas tran if7_q integ v(ifq) from=212n to=233.428571n
.meas tran rf7_i integ v(rfi) from=212n to=233.311475n
.meas tran rf7_q integ v(rfq) from=212n to=233.311475n
.meas tran vctl_7 param='6*vdd/6'
.meas tran cg_db_7 param='20*log10(sqrt(if7_i**2+if7_q**2)/sqrt(rf7_i**2+rf7_q**2)*21.311475/21.428571)'

.end
