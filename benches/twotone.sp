algmix two-tone intercept, low range, minimum gain
* ======================================================================
* twotone.sp: two-tone IIP3 at two tone levels, on transistors
* ======================================================================

.include ../spice/algmix_analog.spice
.include platform_iref.spice

.param vdd=1.8

* ----------------------------------------------------------------------
* Tone levels
* ----------------------------------------------------------------------
* Two copies of the macro run side by side, one for each level, so they
* share one settling time. At -30 dBm per tone the third-order products
* sit at the simulator's numerical floor, so the lower level is -27 dBm.

.param plow=-27
.param phigh=-21
.param elow={2*sqrt(2*50*1e-3*10**(plow/10))}
.param ehigh={2*sqrt(2*50*1e-3*10**(phigh/10))}

* ----------------------------------------------------------------------
* Shared sources
* ----------------------------------------------------------------------

vsup     vdd      0  {vdd}
vlop     lop_src  0  sin(0 0.4 2.30g)
vlon     lon_src  0  sin(0 -0.4 2.30g)
vctl     vctl     0  0
ven      en       0  {vdd}
vfc      fc       0  0
vhold    lo_hold  0  0
vstate   lo_state 0  0
vrange   range    0  0

* ----------------------------------------------------------------------
* Low level
* ----------------------------------------------------------------------

vlow_a   low_a    0       sin(0 {elow} 2.44g)
vlow_b   low_src  low_a   sin(0 {elow} 2.45g)
rlow     low_src  low_dc  50
clow     low_dc   rf_low  100p    $ off-chip DC block
rlow_lop lop_src  lop_low 50
rlow_lon lon_src  lon_low 50
xref_low iref_low platform_iref

xlow vdd 0 rf_low lop_low lon_low lo_hold lo_state vctl range iref_low en fc iflow_p iflow_n algmix_analog

rlow_if  iflow_p  iflow_n 2k
clow_if  iflow_p  iflow_n 0.5p

* ----------------------------------------------------------------------
* High level
* ----------------------------------------------------------------------

vhigh_a  high_a   0       sin(0 {ehigh} 2.44g)
vhigh_b  high_src high_a  sin(0 {ehigh} 2.45g)
rhigh    high_src high_dc 50
chigh    high_dc  rf_high 100p    $ off-chip DC block
rhigh_lop lop_src lop_high 50
rhigh_lon lon_src lon_high 50
xref_high iref_high platform_iref

xhigh vdd 0 rf_high lop_high lon_high lo_hold lo_state vctl range iref_high en fc ifhigh_p ifhigh_n algmix_analog

rhigh_if ifhigh_p ifhigh_n 2k
chigh_if ifhigh_p ifhigh_n 0.5p

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* Both IF outputs are printed at every time point from 79 ns, and
* measure.twotone reads the tones and products over 80 to 180 ns, one
* whole period of the 10 MHz tone spacing.

bout_low  out_low  0 v=v(iflow_p,iflow_n)
bout_high out_high 0 v=v(ifhigh_p,ifhigh_n)

.meas tran pin_low  param='plow'
.meas tran pin_high param='phigh'

.options klu
.tran 8p 180n 79n 8p
.print tran v(out_low) v(out_high)

.end
