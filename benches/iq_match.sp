algmix_iq input match, two phases held in each state
* ======================================================================
* iq_match.sp: S11 over the band in the four held states
* ======================================================================

.include ../spice/algmix_iq_analog.spice
.include platform_iref.spice

.param vdd=1.8

* ----------------------------------------------------------------------
* Four copies, one in each held state
* ----------------------------------------------------------------------
* The LO inputs rest at 0 V, since an AC analysis sees only the
* operating point, and lo_hold with lo_state holds two adjacent phases
* on, as the running quads conduct. AC 2 V behind 50 ohm gives an
* incident wave of 1 V, so S11 = v(rf_dc) - 1 at the source side of the
* off-chip DC block.

vsup     vdd     0  {vdd}
ven      en      0  {vdd}
vfc      fc      0  0
vhold    lo_hold 0  {vdd}
vhigh    high    0  {vdd}
vlow     low     0  0
vctl     vctl    0  {vdd}
vrange   range   0  {vdd}
vlo      lo_rest 0  0

.subckt held_copy vdd state1 state0 s11 lo_hold lo_rest vctl range en fc
xref     iref    platform_iref
vrf      rf_src  0  dc 0 ac 2
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p
xdut vdd 0 rf_in lo_rest lo_rest lo_rest lo_rest lo_hold state1 state0 vctl range iref en fc
+ if_i_p if_i_n if_q_p if_q_n algmix_iq_analog
rloadi   if_i_p  if_i_n 2k
cloadi   if_i_p  if_i_n 0.5p
rloadq   if_q_p  if_q_n 2k
cloadq   if_q_p  if_q_n 0.5p
es       sa      0  rf_dc 0 1
vs       sa      s11 dc 0 ac 1
rs       s11     0  1meg
.ends held_copy

x00 vdd low  low  s11_0 lo_hold lo_rest vctl range en fc held_copy
x01 vdd low  high s11_1 lo_hold lo_rest vctl range en fc held_copy
x10 vdd high low  s11_2 lo_hold lo_rest vctl range en fc held_copy
x11 vdd high high s11_3 lo_hold lo_rest vctl range en fc held_copy

* ----------------------------------------------------------------------
* Reflection
* ----------------------------------------------------------------------

.ac lin 21 2.40g 2.4835g
.save v(s11_0) v(s11_1) v(s11_2) v(s11_3)
.print ac vdb(s11_0) vdb(s11_1) vdb(s11_2) vdb(s11_3)

.meas ac s11_0m max vm(s11_0)
.meas ac s11_1m max vm(s11_1)
.meas ac s11_2m max vm(s11_2)
.meas ac s11_3m max vm(s11_3)
.meas ac s11_db param='20*log10(max(max(s11_0m,s11_1m),max(s11_2m,s11_3m)))'

.end
