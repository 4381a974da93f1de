algmix LO input stage loop gain and phase margin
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
* Copy r: feedback resistor at DC
* ----------------------------------------------------------------------
* 1 uA from a1 to g1 gives the cell's own Rf, which scales copy v.

vlo_rp  lo_rsp 0 dc 0 ac 0
vlo_rn  lo_rsn 0 dc 0 ac 0
rlo_rp  lo_rsp lo_rin_p 50
rlo_rn  lo_rsn lo_rin_n 50
xr      vdd 0 lo_rin_p lo_rin_n en hold state lo_rp lo_rn lo_buffer
iinjr   xr.a1_p xr.g1_p dc 1u

xqr 0 0 0 lo_rp lo_rn qs qs qd qd 0 algmix_core

* ----------------------------------------------------------------------
* Copy v: voltage injection at the feedback resistor
* ----------------------------------------------------------------------
* The series test voltage between the resistor and g1 is applied as its
* Norton equivalent, a current from a1 to g1, because the loop is inside
* the cell. It is 1 A here, and measure.loop scales it by 1/Rf.

vlo_vp  lo_vsp 0 dc 0 ac 0
vlo_vn  lo_vsn 0 dc 0 ac 0
rlo_vp  lo_vsp lo_vin_p 50
rlo_vn  lo_vsn lo_vin_n 50
xv      vdd 0 lo_vin_p lo_vin_n en hold state lo_vp lo_vn lo_buffer
iinj    xv.a1_p xv.g1_p dc 0 ac 1

xqv 0 0 0 lo_vp lo_vn qs qs qd qd 0 algmix_core

* ----------------------------------------------------------------------
* Copy i: current injection at g1
* ----------------------------------------------------------------------

vlo_ip  lo_isp 0 dc 0 ac 0
vlo_in  lo_isn 0 dc 0 ac 0
rlo_ip  lo_isp lo_iin_p 50
rlo_in  lo_isn lo_iin_n 50
xi      vdd 0 lo_iin_p lo_iin_n en hold state lo_ip lo_in lo_buffer
itest   0 xi.g1_p dc 0 ac 1

xqi 0 0 0 lo_ip lo_in qs qs qd qd 0 algmix_core

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* measure.loop combines Middlebrook's voltage and current ratios into
* the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), and reads the stage
* gain a1/g1 of copy i at 2.30 GHz.

vdummy  sweep 0 0
.dc vdummy 0 0 1
.print dc v(xr.g1_p) v(xr.a1_p)

.ac dec 100 1e5 3e10
.save v(xr.g1_p) v(xr.a1_p) v(xv.g1_p) v(xi.g1_p) v(xi.a1_p)
.print ac vr(xv.g1_p) vi(xv.g1_p) vr(xi.g1_p) vi(xi.g1_p) vr(xi.a1_p) vi(xi.a1_p)

.end
