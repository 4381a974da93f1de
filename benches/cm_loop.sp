algmix VGA common-mode loop step response
* ======================================================================
* cm_loop.sp: VGA output common-mode loop, closed-loop step
* ======================================================================
* The loop is shown stable by its step: 50 uA is drawn from each output
* at 20 ns, and the common mode must recover without ringing. A second
* order loop with 45 degrees of margin overshoots by about 23%.

.include platform_iref.spice

.param vdd=1.8

vsup     vdd     0  {vdd}
vctl     vctl    0  {vdd}
vrange   range   0  {vdd}
vfc      fc      0  0
ven      en      0  {vdd}
xref     iref    platform_iref

xbias    vdd 0 iref en fc vb_cg vb_cs vbp_bleed vbn vbp vbg bias
cgcg     vb_cg   0  1p
cgcs     vb_cs   0  1p
xload    vdd 0 vdd vdd vdd mix_p mix_n mixer_load
xvga     vdd 0 mix_p mix_n if_p if_n vctl range fc en vbn vbp vbg vga

rload    if_p    if_n 2k
cload    if_p    if_n 0.5p
cwp      if_p    0  30f
cwn      if_n    0  30f

istp     if_p    0  pwl(0 0 20n 0 20.1n 50u)
istn     if_n    0  pwl(0 0 20n 0 20.1n 50u)

* ----------------------------------------------------------------------
* Common mode
* ----------------------------------------------------------------------

bcm      cm      0  v=(v(if_p)+v(if_n))/2

.options klu
.tran 20p 150n 0 50p
.save v(cm)
.meas tran cm_before     find v(cm) at=19n
.meas tran cm_after      find v(cm) at=148n
.meas tran cm_min        min  v(cm) from=20n to=148n
.meas tran cm_max        max  v(cm) from=30n to=148n
.meas tran dip_mv        param='1000*(cm_before-cm_min)'
.meas tran overshoot_pct param='100*(cm_max-cm_after)/(cm_after-cm_min)'

.end
