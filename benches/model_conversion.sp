algmix model check, whole circuit at maximum gain
* ======================================================================
* model_conversion.sp: short whole-circuit run at maximum gain
* ======================================================================
* The conversion bench's sources and loads, high range and vctl at vdd,
* RF -40 dBm. The LO buffer squares from its first cycle and the IF is
* settled within a few ns, so measure.model reads the last two IF
* periods.

.include header.spice
.include cells.spice
.include ../spice/algmix_analog.spice
.include platform_iref.spice

.param prf_dbm=-40
.param vrf_pk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

vsup     vdd     0  {vdd}
vrf      rf_src  0  sin(0 {vrf_pk} 2.44g)
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p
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
* Run
* ----------------------------------------------------------------------

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 2p 20n 0 4p
wrdata model_conversion.dat v(rf_in) v(if_p) v(if_n)
.endc

.end
