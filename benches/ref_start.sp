algmix reference line start-up and settling after enable
* ======================================================================
* ref_start.sp: reference line start-up and settling after enable
* ======================================================================

.include ../spice/algmix_analog.spice
.include platform_iref.spice

.param vdd=1.8
.param ref_cline=2p
.param ref_ton=5n

* ----------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------
* The platform reference starts at ref_ton with en low. en rises at
* ten1, falls at toff and rises again after 50 ns of power-down. fc
* rises with en and falls 94 ns later, at the earliest release that the
* sequencer can give.

.param ten1 = 800n
.param toff = 1100n
.param ten2 = 1150n
.param tend = 1450n
.param tfc  = 94n
.param edge = 0.5n

vsup     vdd     0  {vdd}
ven      en_src  0  pwl(0 0 {ten1-edge/2} 0 {ten1+edge/2} {vdd} {toff-edge/2} {vdd} {toff+edge/2} 0
+                       {ten2-edge/2} 0 {ten2+edge/2} {vdd})
ren      en_src  en 50
vfc      fc_src  0  pwl(0 0 {ten1-edge/2} 0 {ten1+edge/2} {vdd} {ten1+tfc-edge/2} {vdd} {ten1+tfc+edge/2} 0
+                       {ten2-edge/2} 0 {ten2+edge/2} {vdd} {ten2+tfc-edge/2} {vdd} {ten2+tfc+edge/2} 0)
rfc      fc_src  fc 50

* ----------------------------------------------------------------------
* Macro with the quad held
* ----------------------------------------------------------------------
* The bias outputs drive the core, mixer load and VGA as in the macro.
* lo_hold keeps the quad static, so no LO runs.

xref     iref    platform_iref cline={ref_cline} ton={ref_ton}

vrf      rf_src  0  0
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p
vlop     lo_in_p 0  0
vlon     lo_in_n 0  0
vhold    lo_hold 0  {vdd}
vstate   lo_state 0 {vdd}
vctl     vctl    0  {vdd}
vrange   range   0  {vdd}

xdut vdd 0 rf_in lo_in_p lo_in_n lo_hold lo_state vctl range iref en fc if_p if_n algmix_analog

rload    if_p    if_n 2k
cload    if_p    if_n 0.5p

* ----------------------------------------------------------------------
* Final level of the line
* ----------------------------------------------------------------------
* .meas WHEN cannot use a measured level, so a second platform source
* into a copy of MREF, running from the operating point, gives the
* settled pin level at every instant. The error is in mV and is held at
* 2 before each rise of en, so each window has a crossing of the 1 mV
* band even when the kick stays inside it.

xlevel   level   platform_iref cline=10f ton=0
xmlevel  level   level 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

berr     err     0  v=1000*abs(v(iref)-v(level))
bwin1    win1    0  v=(time < ten1) ? 2 : v(err)
bwin2    win2    0  v=(time < ten2) ? 2 : v(err)

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.options klu
.tran 0.1n {tend} 0 0.2n
.save v(iref) v(level) v(err) v(win1) v(win2) i(v.xref.vpin)

.meas tran lead_at    when v(err)=1 cross=last from={ref_ton} to={ten1}
.meas tran lead_ns    param='(lead_at-ref_ton)*1e9'

.meas tran settle1_at when v(win1)=1 cross=last from={ten1-1n} to={toff}
.meas tran settle2_at when v(win2)=1 cross=last from={ten2-1n} to={tend}
.meas tran settle_ns  param='max(settle1_at-ten1, settle2_at-ten2)*1e9'

.meas tran kick1_mv   max v(err) from={ten1} to={toff}
.meas tran kick2_mv   max v(err) from={ten2} to={tend}
.meas tran kick_mv    param='max(kick1_mv, kick2_mv)'

.meas tran pin_v      find v(iref) at={ten1-1n}
.meas tran ipin       find i(v.xref.vpin) at={ten1-1n}
.meas tran iref_ua    param='ipin*1e6'

.end
