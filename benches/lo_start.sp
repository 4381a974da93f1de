algmix LO buffer start-up from power-down
* ======================================================================
* lo_start.sp: LO buffer enable to full-swing quad drive
* ======================================================================
* The outputs drive the quad of algmix_core, with its sources and drains
* held at their operating levels (0.68 V and 1.33 V at tt) by bench
* sources and its CG and CS off.

.param sup  = {vdd}
.param flo  = 2.3e9
.param ton  = 3n
.param tend = 56n

* ----------------------------------------------------------------------
* Supplies, LO and controls
* ----------------------------------------------------------------------

vdd    vdd    0  {sup}
vqs    qs      0   0.68
vqd    qd      0   1.33

vlo_p  lo_sp  0  sin(0  0.4 {flo})
vlo_n  lo_sn  0  sin(0 -0.4 {flo})
rlo_p  lo_sp  lo_in_p 50
rlo_n  lo_sn  lo_in_n 50

ven    en_s   0  pulse(0 {sup} {ton} 0.5n 0.5n 1 2)
ren    en_s   en     50
vhold  hold_s 0  0
rhold  hold_s hold   50
vstate state_s 0 0
rstate state_s state 50

* ----------------------------------------------------------------------
* Buffer and quad gate load
* ----------------------------------------------------------------------

xdut vdd 0 lo_in_p lo_in_n en hold state lo_p lo_n lo_buffer

xq 0 0 0 lo_p lo_n qs qs qd qd 0 algmix_core

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The waveforms are printed every 10 ps for measure.start, which cuts
* them into LO periods from the en crossing. Every period of lo_p and
* lo_n must rise above 0.9 vdd and fall below 0.1 vdd; start_ns runs
* from en at vdd/2 to the first period after the last one that fails.
* A run still failing in its last period reports the whole window, and
* the window ends 53 ns after en, so such a run fails the 50 ns row.

.options interp
.options klu
.tran 10p {tend} 0 4p
.print tran v(vdd) v(en) v(lo_p) v(lo_n)

.end
