algmix_iq input 1 dB compression of each branch, low range, minimum gain
* ======================================================================
* iq_compression.sp: input P1dB of each branch in six RF steps
* ======================================================================

.include ../spice/algmix_iq_analog.spice
.include platform_iref.spice

.param vdd=1.8

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* Available power -30, -20, -15, -12, -9 and -6 dBm, finer near the
* knee, from one settled state at 70 ns, 21 ns apart. Each step
* settles 5.5 ns and is read over the next two IF periods (14.29 ns).
* The last level is repeated beyond the stop time, because a B-source
* pwl() extrapolates its last segment.

.param tw={2/140e6}
.param a1={2*sqrt(2*50*1e-3*10**(-30/10))}
.param a2={2*sqrt(2*50*1e-3*10**(-20/10))}
.param a3={2*sqrt(2*50*1e-3*10**(-15/10))}
.param a4={2*sqrt(2*50*1e-3*10**(-12/10))}
.param a5={2*sqrt(2*50*1e-3*10**(-9/10))}
.param a6={2*sqrt(2*50*1e-3*10**(-6/10))}

vsup     vdd     0  {vdd}
brf      rf_src  0  v=pwl(time, 0,a1, 84.5n,a1, 85.5n,a2, 105.5n,a2, 106.5n,a3,
+                        126.5n,a3, 127.5n,a4, 147.5n,a4, 148.5n,a5, 168.5n,a5, 169.5n,a6,
+                        210n,a6)*sin(2*pi*2.44e9*time)
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p    $ off-chip DC block, so the source takes none of the CG current
vloip    loip_src 0 sin(0  0.4 2.30g 0 0 0)
vloin    loin_src 0 sin(0 -0.4 2.30g 0 0 0)
vloqp    loqp_src 0 sin(0  0.4 2.30g 0 0 -90)
vloqn    loqn_src 0 sin(0 -0.4 2.30g 0 0 -90)
rloip    loip_src lo_i_p 50
rloin    loin_src lo_i_n 50
rloqp    loqp_src lo_q_p 50
rloqn    loqn_src lo_q_n 50
xref     iref    platform_iref
vctl     vctl    0  0
ven      en      0  {vdd}
* fc for the first 60 ns, as in iq_conversion, so the VGA bias line
* recovers from the start with every pulse low
vfc      fc_src  0  pulse(0 {vdd} 0.1n 50p 50p 60n 1u)
rfc      fc_src  fc 300    $ the kit buffer that drives fc in the macro
vhold    lo_hold 0  0
vstate1  lo_state1 0 0
vstate0  lo_state0 0 0
vrange   range   0  0

xdut vdd 0 rf_in lo_i_p lo_i_n lo_q_p lo_q_n lo_hold lo_state1 lo_state0 vctl range iref en fc
+ if_i_p if_i_n if_q_p if_q_n algmix_iq_analog

rloadi   if_i_p  if_i_n 2k
cloadi   if_i_p  if_i_n 0.5p
rloadq   if_q_p  if_q_n 2k
cloadq   if_q_p  if_q_n 0.5p

* ----------------------------------------------------------------------
* Tone demodulation at 140 MHz
* ----------------------------------------------------------------------

bici     ici  0  v=v(if_i_p,if_i_n)*cos(2*pi*140e6*time)
bisi     isi  0  v=v(if_i_p,if_i_n)*sin(2*pi*140e6*time)
bicq     icq  0  v=v(if_q_p,if_q_n)*cos(2*pi*140e6*time)
bisq     isq  0  v=v(if_q_p,if_q_n)*sin(2*pi*140e6*time)

.options klu
.tran 8p 189.36n 0 8p
.save v(ici) v(isi) v(icq) v(isq)

.meas tran ci1 integ v(ici) from=70n to=84.285714n
.meas tran si1 integ v(isi) from=70n to=84.285714n
.meas tran cq1 integ v(icq) from=70n to=84.285714n
.meas tran sq1 integ v(isq) from=70n to=84.285714n
.meas tran ci2 integ v(ici) from=91n to=105.285714n
.meas tran si2 integ v(isi) from=91n to=105.285714n
.meas tran cq2 integ v(icq) from=91n to=105.285714n
.meas tran sq2 integ v(isq) from=91n to=105.285714n
.meas tran ci3 integ v(ici) from=112n to=126.285714n
.meas tran si3 integ v(isi) from=112n to=126.285714n
.meas tran cq3 integ v(icq) from=112n to=126.285714n
.meas tran sq3 integ v(isq) from=112n to=126.285714n
.meas tran ci4 integ v(ici) from=133n to=147.285714n
.meas tran si4 integ v(isi) from=133n to=147.285714n
.meas tran cq4 integ v(icq) from=133n to=147.285714n
.meas tran sq4 integ v(isq) from=133n to=147.285714n
.meas tran ci5 integ v(ici) from=154n to=168.285714n
.meas tran si5 integ v(isi) from=154n to=168.285714n
.meas tran cq5 integ v(icq) from=154n to=168.285714n
.meas tran sq5 integ v(isq) from=154n to=168.285714n
.meas tran ci6 integ v(ici) from=175n to=189.285714n
.meas tran si6 integ v(isi) from=175n to=189.285714n
.meas tran cq6 integ v(icq) from=175n to=189.285714n
.meas tran sq6 integ v(isq) from=175n to=189.285714n

.meas tran vout_i_1 param='2*sqrt(ci1**2+si1**2)/tw'
.meas tran vout_q_1 param='2*sqrt(cq1**2+sq1**2)/tw'
.meas tran vout_i_2 param='2*sqrt(ci2**2+si2**2)/tw'
.meas tran vout_q_2 param='2*sqrt(cq2**2+sq2**2)/tw'
.meas tran vout_i_3 param='2*sqrt(ci3**2+si3**2)/tw'
.meas tran vout_q_3 param='2*sqrt(cq3**2+sq3**2)/tw'
.meas tran vout_i_4 param='2*sqrt(ci4**2+si4**2)/tw'
.meas tran vout_q_4 param='2*sqrt(cq4**2+sq4**2)/tw'
.meas tran vout_i_5 param='2*sqrt(ci5**2+si5**2)/tw'
.meas tran vout_q_5 param='2*sqrt(cq5**2+sq5**2)/tw'
.meas tran vout_i_6 param='2*sqrt(ci6**2+si6**2)/tw'
.meas tran vout_q_6 param='2*sqrt(cq6**2+sq6**2)/tw'

.meas tran pin_1 param='-30'
.meas tran pin_2 param='-20'
.meas tran pin_3 param='-15'
.meas tran pin_4 param='-12'
.meas tran pin_5 param='-9'
.meas tran pin_6 param='-6'

.end
