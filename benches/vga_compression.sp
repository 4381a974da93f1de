algmix VGA input compression through the mixer load
* ======================================================================
* vga_compression.sp: VGA input compression through the mixer load
* ======================================================================
* The switching quad is replaced by an ideal differential Norton current
* at mix_p/mix_n, as testbench stimulus. The bias cell feeds the VGA from
* the platform reference. The mixer_load bleeders are parked at vdd because
* no quad sinks their current here.

.include platform_iref.spice

.param idc=1.9m fif=140e6 fsum=4.74e9 tif={1/fif}
.param a1=0.1m a2=0.6m a3=1.0m a4=1.4m a5=1.8m a6=2.2m

* ----------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------

Vdd    vdd   0 {vdd}
Vvctl  vctl  0 0
Vrange range 0 0
Vfc    fc    0 0

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* The CG and CS bias lines carry their core's bypass load.

Xref   iref    platform_iref
Ven    en      0    {vdd}
Xbias  vdd 0 iref en fc vb_cg vb_cs vbp_bleed vbn vbp vbg bias
Cgcg   vb_cg   0    1p
Cgcs   vb_cs   0    1p

* ----------------------------------------------------------------------
* Quad stand-in and mixer load
* ----------------------------------------------------------------------
* Each step holds for eight IF periods, four to settle and four to measure.

Vamp amp 0 pwl(0 {a1} {8*tif} {a1} {8*tif+10p} {a2} {16*tif} {a2} {16*tif+10p} {a3}
+ {24*tif} {a3} {24*tif+10p} {a4} {32*tif} {a4} {32*tif+10p} {a5}
+ {40*tif} {a5} {40*tif+10p} {a6})
Bquadp mix_p 0 I = {idc} + V(amp)*(sin(2*pi*fif*time) + sin(2*pi*fsum*time))
Bquadn mix_n 0 I = {idc} - V(amp)*(sin(2*pi*fif*time) + sin(2*pi*fsum*time))

Xload vdd 0 vdd vdd vdd mix_p mix_n mixer_load

* ----------------------------------------------------------------------
* VGA and IF load
* ----------------------------------------------------------------------

Xvga  vdd 0 mix_p mix_n if_p if_n vctl range fc en vbn vbp vbg vga
Rload if_p if_n 2k
Cload if_p if_n 0.5p
Cwp   if_p 0 30f
Cwn   if_n 0 30f

* ----------------------------------------------------------------------
* Fundamental at 140 MHz
* ----------------------------------------------------------------------

Bin_c  in_c  0 V = V(mix_p,mix_n)*cos(2*pi*fif*time)
Bin_s  in_s  0 V = V(mix_p,mix_n)*sin(2*pi*fif*time)
Bout_c out_c 0 V = V(if_p,if_n)*cos(2*pi*fif*time)
Bout_s out_s 0 V = V(if_p,if_n)*sin(2*pi*fif*time)

.save v(in_c) v(in_s) v(out_c) v(out_s)
.options klu
.tran 5p {48*tif} 0 10p

.meas tran ic1 integ v(in_c)  from={4*tif}  to={8*tif}
.meas tran is1 integ v(in_s)  from={4*tif}  to={8*tif}
.meas tran oc1 integ v(out_c) from={4*tif}  to={8*tif}
.meas tran os1 integ v(out_s) from={4*tif}  to={8*tif}
.meas tran ic2 integ v(in_c)  from={12*tif} to={16*tif}
.meas tran is2 integ v(in_s)  from={12*tif} to={16*tif}
.meas tran oc2 integ v(out_c) from={12*tif} to={16*tif}
.meas tran os2 integ v(out_s) from={12*tif} to={16*tif}
.meas tran ic3 integ v(in_c)  from={20*tif} to={24*tif}
.meas tran is3 integ v(in_s)  from={20*tif} to={24*tif}
.meas tran oc3 integ v(out_c) from={20*tif} to={24*tif}
.meas tran os3 integ v(out_s) from={20*tif} to={24*tif}
.meas tran ic4 integ v(in_c)  from={28*tif} to={32*tif}
.meas tran is4 integ v(in_s)  from={28*tif} to={32*tif}
.meas tran oc4 integ v(out_c) from={28*tif} to={32*tif}
.meas tran os4 integ v(out_s) from={28*tif} to={32*tif}
.meas tran ic5 integ v(in_c)  from={36*tif} to={40*tif}
.meas tran is5 integ v(in_s)  from={36*tif} to={40*tif}
.meas tran oc5 integ v(out_c) from={36*tif} to={40*tif}
.meas tran os5 integ v(out_s) from={36*tif} to={40*tif}
.meas tran ic6 integ v(in_c)  from={44*tif} to={48*tif}
.meas tran is6 integ v(in_s)  from={44*tif} to={48*tif}
.meas tran oc6 integ v(out_c) from={44*tif} to={48*tif}
.meas tran os6 integ v(out_s) from={44*tif} to={48*tif}

* A window of four periods gives amplitude = sqrt(c^2 + s^2) / (2 tif).
.meas tran vin_1  param='sqrt(ic1*ic1 + is1*is1)/(2*tif)'
.meas tran vout_1 param='sqrt(oc1*oc1 + os1*os1)/(2*tif)'
.meas tran vin_2  param='sqrt(ic2*ic2 + is2*is2)/(2*tif)'
.meas tran vout_2 param='sqrt(oc2*oc2 + os2*os2)/(2*tif)'
.meas tran vin_3  param='sqrt(ic3*ic3 + is3*is3)/(2*tif)'
.meas tran vout_3 param='sqrt(oc3*oc3 + os3*os3)/(2*tif)'
.meas tran vin_4  param='sqrt(ic4*ic4 + is4*is4)/(2*tif)'
.meas tran vout_4 param='sqrt(oc4*oc4 + os4*os4)/(2*tif)'
.meas tran vin_5  param='sqrt(ic5*ic5 + is5*is5)/(2*tif)'
.meas tran vout_5 param='sqrt(oc5*oc5 + os5*os5)/(2*tif)'
.meas tran vin_6  param='sqrt(ic6*ic6 + is6*is6)/(2*tif)'
.meas tran vout_6 param='sqrt(oc6*oc6 + os6*os6)/(2*tif)'

.end
