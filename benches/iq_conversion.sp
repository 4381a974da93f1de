algmix_iq conversion gain and phase of each branch, pulses, supply current, node levels
* ======================================================================
* iq_conversion.sp: I and Q gain, phase, pulses and levels
* ======================================================================

.include ../spice/algmix_iq_analog.spice
.include platform_iref.spice

.param vdd=1.8
.param prf_dbm=-40
.param vrf_pk={2*sqrt(2*50*1e-3*10**(prf_dbm/10))}
.param lo_skew_deg=0

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* RF -40 dBm available behind 50 ohm. The LO in quadrature, 0.4 V peak
* each side behind 50 ohm, Q lagging I by 90 degrees plus lo_skew_deg.

vsup     vdd     0  {vdd}
vrf      rf_src  0  sin(0 {vrf_pk} 2.44g)
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p
vloip    loip_src 0 sin(0  0.4 2.30g 0 0 0)
vloin    loin_src 0 sin(0 -0.4 2.30g 0 0 0)
vloqp    loqp_src 0 sin(0  0.4 2.30g 0 0 {-90-lo_skew_deg})
vloqn    loqn_src 0 sin(0 -0.4 2.30g 0 0 {-90-lo_skew_deg})
rloip    loip_src lo_i_p 50
rloin    loin_src lo_i_n 50
rloqp    loqp_src lo_q_p 50
rloqn    loqn_src lo_q_n 50
xref     iref    platform_iref
vctl     ctl_src 0  {vdd}
rctl     ctl_src vctl 1k
ven      en      0  {vdd}
* The operating point has the LO at rest and every pulse low, so the
* mixer outputs start at vdd. fc is held for the first 60 ns, as the
* sequencer holds it for 94 ns or more at wake-up, so the VGA bias line
* recovers from the coupling capacitors' charge before the readings.
vfc      fc_src  0  pulse(0 {vdd} 0.1n 50p 50p 60n 1u)
rfc      fc_src  fc 300    $ the kit buffer that drives fc in the macro
vhold    lo_hold 0  0
vstate1  lo_state1 0 0
vstate0  lo_state0 0 0
vrange   range   0  {vdd}

xdut vdd 0 rf_in lo_i_p lo_i_n lo_q_p lo_q_n lo_hold lo_state1 lo_state0 vctl range iref en fc
+ if_i_p if_i_n if_q_p if_q_n algmix_iq_analog

* IF loads, 2 kohm || 0.5 pF differential on each branch
rloadi   if_i_p  if_i_n 2k
cloadi   if_i_p  if_i_n 0.5p
rloadq   if_q_p  if_q_n 2k
cloadq   if_q_p  if_q_n 0.5p

* ----------------------------------------------------------------------
* Tone demodulation
* ----------------------------------------------------------------------
* Three IF periods (21.43 ns) for each IF output and 52 RF periods
* (21.31 ns) for the RF tone, from 70 ns. measure.iq turns the integrals into gain
* and signed phase against the 140 MHz references.

bici     ici  0  v=v(if_i_p,if_i_n)*cos(2*pi*140e6*time)
bisi     isi  0  v=v(if_i_p,if_i_n)*sin(2*pi*140e6*time)
bicq     icq  0  v=v(if_q_p,if_q_n)*cos(2*pi*140e6*time)
bisq     isq  0  v=v(if_q_p,if_q_n)*sin(2*pi*140e6*time)
brfc     rfc  0  v=v(rf_in)*cos(2*pi*2.44e9*time)
brfs     rfs  0  v=v(rf_in)*sin(2*pi*2.44e9*time)

.options klu
.tran 2p 91.4567n 0 8p
.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(rf_in) v(ici) v(isi) v(icq) v(isq) v(rfc) v(rfs) i(vsup)
.save v(xdut.node_a) v(xdut.node_b) v(xdut.mix_i_p) v(xdut.mix_i_n) v(xdut.mix_q_p) v(xdut.mix_q_n)
.save v(xdut.p0) v(xdut.p90) v(xdut.p180) v(xdut.p270)

.meas tran if_i_cos integ v(ici) from=70n to=91.428571n
.meas tran if_i_sin integ v(isi) from=70n to=91.428571n
.meas tran if_q_cos integ v(icq) from=70n to=91.428571n
.meas tran if_q_sin integ v(isq) from=70n to=91.428571n
.meas tran if_window param='91.428571n-70n'
.meas tran rf_cos   integ v(rfc) from=70n to=91.311475n
.meas tran rf_sin   integ v(rfs) from=70n to=91.311475n
.meas tran rf_window param='91.311475n-70n'

* supply current, node and output levels over the IF window
.meas tran isup    avg i(vsup) from=70n to=91.428571n
.meas tran idd_ma  param='-isup*1e3'
.meas tran na_min  min v(xdut.node_a) from=70n to=91.428571n
.meas tran nb_min  min v(xdut.node_b) from=70n to=91.428571n
.meas tran node_min_v param='min(na_min,nb_min)'
.meas tran mip_min min v(xdut.mix_i_p) from=70n to=91.428571n
.meas tran min_min min v(xdut.mix_i_n) from=70n to=91.428571n
.meas tran mqp_min min v(xdut.mix_q_p) from=70n to=91.428571n
.meas tran mqn_min min v(xdut.mix_q_n) from=70n to=91.428571n
.meas tran mix_min_v param='min(min(mip_min,min_min),min(mqp_min,mqn_min))'
.meas tran na_avg  avg v(xdut.node_a) from=70n to=91.428571n
.meas tran nb_avg  avg v(xdut.node_b) from=70n to=91.428571n
.meas tran mip_avg avg v(xdut.mix_i_p) from=70n to=91.428571n
.meas tran min_avg avg v(xdut.mix_i_n) from=70n to=91.428571n
.meas tran mqp_avg avg v(xdut.mix_q_p) from=70n to=91.428571n
.meas tran mqn_avg avg v(xdut.mix_q_n) from=70n to=91.428571n
.meas tran p0_max  max v(xdut.p0) from=70n to=91.428571n
.meas tran p90_max max v(xdut.p90) from=70n to=91.428571n
.meas tran p180_max max v(xdut.p180) from=70n to=91.428571n
.meas tran p270_max max v(xdut.p270) from=70n to=91.428571n
.meas tran supply_v avg v(vdd) from=70n to=71n
.meas tran pulse_peak_v param='max(max(p0_max,p90_max),max(p180_max,p270_max))'

* ----------------------------------------------------------------------
* Pulses at the quad gates
* ----------------------------------------------------------------------
* The printed gate waveforms go to measure.iq for pulse width and overlap.

.print tran v(xdut.p0) v(xdut.p90) v(xdut.p180) v(xdut.p270)

.end
