* lo_loop: loop gain of the self-biased LO input inverter
* ======================================================================
* lo_loop.sp: LO input inverter loop gain and gain
* ======================================================================
* The outputs drive the quad of algmix_core, with its sources and drains
* held at their operating levels (0.68 V and 1.33 V at tt) by bench
* sources and its CG and CS off.

.param sup = {vdd}
.param flo = 2.3e9

* ----------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------

vdd    vdd   0  {sup}
ven    en    0  {sup}
vhold  hold  0  0
vstate state 0  0
vqs    qs     0   0.68
vqd    qd     0   1.33

* ----------------------------------------------------------------------
* Copy v: voltage injection at the feedback resistor
* ----------------------------------------------------------------------
* The series test voltage between the resistor and g1 is applied as its
* Norton equivalent (a current 1/Rf from a1 to g1), because the loop is
* inside the cell. Its DC value first measures the cell's own Rf.

vlo_vp  lo_vsp 0 dc 0 ac 0 sin(0  0.4 {flo})
vlo_vn  lo_vsn 0 dc 0 ac 0 sin(0 -0.4 {flo})
rlo_vp  lo_vsp lo_vin_p 50
rlo_vn  lo_vsn lo_vin_n 50
xv      vdd 0 lo_vin_p lo_vin_n en hold state lo_vp lo_vn lo_buffer
iinj    xv.a1_p xv.g1_p dc 1u ac 0

xqv 0 0 0 lo_vp lo_vn qs qs qd qd 0 algmix_core

* ----------------------------------------------------------------------
* Copy i: current injection at g1
* ----------------------------------------------------------------------

vlo_ip  lo_isp 0 dc 0 ac 0 sin(0  0.4 {flo})
vlo_in  lo_isn 0 dc 0 ac 0 sin(0 -0.4 {flo})
rlo_ip  lo_isp lo_iin_p 50
rlo_in  lo_isn lo_iin_n 50
xi      vdd 0 lo_iin_p lo_iin_n en hold state lo_ip lo_in lo_buffer
itest   0 xi.g1_p dc 0 ac 1

xqi 0 0 0 lo_ip lo_in qs qs qd qd 0 algmix_core

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* Analyses run from .control, so that the results can be combined.
* Middlebrook's voltage and current ratios give the exact loop gain
* T = (Tv Ti - 1) / (Tv + Ti + 2).

.control
op
let rf = (v(xv.g1_p) - v(xv.a1_p)) / 1u
let gf = 1 / rf
alter iinj dc = 0
alter @iinj[acmag] = gf
ac dec 100 1e5 3e10

let vfwd   = v(xv.g1_p)
let tv     = -(vfwd - 1) / vfwd
let iback  = (v(xi.g1_p) - v(xi.a1_p)) * op1.gf
let ti     = iback / (1 - iback)
let tloop  = (tv * ti - 1) / (tv + ti + 2)
let tdb    = db(tloop)
let tdeg   = 180 / pi * cph(tloop)
let gstage = mag(v(xi.a1_p) / v(xi.g1_p))

meas ac t0_db   find tdb   at=1e6
meas ac fc_hz   when tdb=0 fall=1
meas ac ph_c    find tdeg  when tdb=0 fall=1
meas ac gain_2g3 find gstage at=2.3e9
let rf_kohm = op1.rf / 1000
let pm_deg   = 180 + ph_c
print rf_kohm
print pm_deg
.endc

.end
