algmix input match, quad held static
* ======================================================================
* match.sp: S11 over the band with the LO held
* ======================================================================

.include ../spice/algmix_analog.spice
.include platform_iref.spice

.param vdd=1.8

* ----------------------------------------------------------------------
* Two copies, one in each held LO state
* ----------------------------------------------------------------------
* The LO inputs rest at 0 V, since an AC analysis sees only the
* operating point, and lo_hold sets the quad through the buffer's own
* final inverters. AC 2 V behind 50 ohm gives an incident wave of 1 V,
* so S11 = v(rf_dc) - 1 at the source side of the off-chip DC block.

vsup     vdd     0  {vdd}
xref1    iref1   platform_iref
xref2    iref2   platform_iref
ven      en      0  {vdd}
vfc      fc      0  0
vhold    lo_hold 0  {vdd}
vhigh    high    0  {vdd}
vlow     low     0  0
vctl     vctl    0  {vdd}
vrange   range   0  {vdd}
vlop     lo_in_p 0  0
vlon     lo_in_n 0  0

vrf1     rf_src1 0  dc 0 ac 2
rrf1     rf_src1 rf_dc1 50
cdc1     rf_dc1  rf_in1 100p
xdut1 vdd 0 rf_in1 lo_in_p lo_in_n lo_hold high vctl range iref1 en fc if_p1 if_n1 algmix_analog
rload1   if_p1   if_n1 2k
cload1   if_p1   if_n1 0.5p

vrf2     rf_src2 0  dc 0 ac 2
rrf2     rf_src2 rf_dc2 50
cdc2     rf_dc2  rf_in2 100p
xdut2 vdd 0 rf_in2 lo_in_p lo_in_n lo_hold low vctl range iref2 en fc if_p2 if_n2 algmix_analog
rload2   if_p2   if_n2 2k
cload2   if_p2   if_n2 0.5p

* ----------------------------------------------------------------------
* Reflection
* ----------------------------------------------------------------------

es1      s1a  0  rf_dc1 0 1
vs1      s1a  s11_1 dc 0 ac 1
es2      s2a  0  rf_dc2 0 1
vs2      s2a  s11_2 dc 0 ac 1
rs1      s11_1 0 1meg
rs2      s11_2 0 1meg

.ac lin 21 2.40g 2.4835g
.save v(s11_1) v(s11_2)
.print ac vdb(s11_1) vdb(s11_2)

.meas ac s11_1m max vm(s11_1)
.meas ac s11_2m max vm(s11_2)
.meas ac s11_db   param='20*log10(max(s11_1m,s11_2m))'

.end
