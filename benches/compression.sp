algmix input 1 dB compression, low range, minimum gain
* ======================================================================
* compression.sp: input P1dB in six RF steps, schematic
* ======================================================================

.include ../spice/algmix_analog.spice
.include platform_iref.spice

.param vdd=1.8

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* Available power -30, -20, -15, -12, -9 and -6 dBm, finer near the
* knee, from one settled state, 21 ns apart. Each step settles 5.5 ns
* and is read over the next two IF periods (14.29 ns). The last level
* is repeated beyond the stop time, because a B-source pwl() extrapolates
* its last segment.

.param tw={2/140e6}
.param a1={2*sqrt(2*50*1e-3*10**(-30/10))}
.param a2={2*sqrt(2*50*1e-3*10**(-20/10))}
.param a3={2*sqrt(2*50*1e-3*10**(-15/10))}
.param a4={2*sqrt(2*50*1e-3*10**(-12/10))}
.param a5={2*sqrt(2*50*1e-3*10**(-9/10))}
.param a6={2*sqrt(2*50*1e-3*10**(-6/10))}

vsup     vdd     0  {vdd}
brf      rf_src  0  v=pwl(time, 0,a1, 34.5n,a1, 35.5n,a2, 55.5n,a2, 56.5n,a3,
+                        76.5n,a3, 77.5n,a4, 97.5n,a4, 98.5n,a5, 118.5n,a5, 119.5n,a6,
+                        160n,a6)*sin(2*pi*2.44e9*time)
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p    $ off-chip DC block, so the source takes none of the CG current
vlop     lop_src 0  sin(0 0.4 2.30g)
vlon     lon_src 0  sin(0 -0.4 2.30g)
rlop     lop_src lo_in_p 50
rlon     lon_src lo_in_n 50
xref     iref    platform_iref
vctl     vctl    0  0
ven      en      0  {vdd}
vfc      fc      0  0
vhold    lo_hold 0  0
vstate   lo_state 0 0
vrange   range   0  0

xdut vdd 0 rf_in lo_in_p lo_in_n lo_hold lo_state vctl range iref en fc if_p if_n algmix_analog

rload    if_p    if_n 2k
cload    if_p    if_n 0.5p

* ----------------------------------------------------------------------
* Tone demodulation at 140 MHz
* ----------------------------------------------------------------------

bifi     ifi  0  v=v(if_p,if_n)*cos(2*pi*140e6*time)
bifq     ifq  0  v=v(if_p,if_n)*sin(2*pi*140e6*time)

.options klu
.tran 8p 139.36n 0 8p
.save v(if_p) v(if_n) v(ifi) v(ifq)

.meas tran i1 integ v(ifi) from=20n to=34.285714n
.meas tran q1 integ v(ifq) from=20n to=34.285714n
.meas tran i2 integ v(ifi) from=41n to=55.285714n
.meas tran q2 integ v(ifq) from=41n to=55.285714n
.meas tran i3 integ v(ifi) from=62n to=76.285714n
.meas tran q3 integ v(ifq) from=62n to=76.285714n
.meas tran i4 integ v(ifi) from=83n to=97.285714n
.meas tran q4 integ v(ifq) from=83n to=97.285714n
.meas tran i5 integ v(ifi) from=104n to=118.285714n
.meas tran q5 integ v(ifq) from=104n to=118.285714n
.meas tran i6 integ v(ifi) from=125n to=139.285714n
.meas tran q6 integ v(ifq) from=125n to=139.285714n

.meas tran vout_1 param='2*sqrt(i1**2+q1**2)/tw'
.meas tran vout_2 param='2*sqrt(i2**2+q2**2)/tw'
.meas tran vout_3 param='2*sqrt(i3**2+q3**2)/tw'
.meas tran vout_4 param='2*sqrt(i4**2+q4**2)/tw'
.meas tran vout_5 param='2*sqrt(i5**2+q5**2)/tw'
.meas tran vout_6 param='2*sqrt(i6**2+q6**2)/tw'

.meas tran pin_1 param='-30'
.meas tran pin_2 param='-20'
.meas tran pin_3 param='-15'
.meas tran pin_4 param='-12'
.meas tran pin_5 param='-9'
.meas tran pin_6 param='-6'

.end
