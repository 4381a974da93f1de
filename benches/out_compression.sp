algmix output 1 dB compression, high range, maximum gain
* ======================================================================
* out_compression.sp: output P1dB in eight RF steps, schematic VGA
* ======================================================================

.include ../spice/algmix_analog.spice
.include platform_iref.spice

.param vdd=1.8

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* Available power from -50 to -23 dBm, 2 dB apart near the knee, from
* one settled state, 21 ns apart. Each step settles 5.5 ns and is read
* over the next two IF periods (14.29 ns). The last level is repeated
* beyond the stop time because a B-source pwl() extrapolates its last
* segment.

.param a1={2*sqrt(2*50*1e-3*10**(-50/10))}
.param a2={2*sqrt(2*50*1e-3*10**(-40/10))}
.param a3={2*sqrt(2*50*1e-3*10**(-34/10))}
.param a4={2*sqrt(2*50*1e-3*10**(-31/10))}
.param a5={2*sqrt(2*50*1e-3*10**(-29/10))}
.param a6={2*sqrt(2*50*1e-3*10**(-27/10))}
.param a7={2*sqrt(2*50*1e-3*10**(-25/10))}
.param a8={2*sqrt(2*50*1e-3*10**(-23/10))}

vsup     vdd     0  {vdd}
brf      rf_src  0  v=pwl(time, 0,a1, 34.5n,a1, 35.5n,a2, 55.5n,a2, 56.5n,a3,
+                        76.5n,a3, 77.5n,a4, 97.5n,a4, 98.5n,a5, 118.5n,a5, 119.5n,a6,
+                        139.5n,a6, 140.5n,a7, 160.5n,a7, 161.5n,a8, 200n,a8)*sin(2*pi*2.44e9*time)
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p    $ off-chip DC block, so the source takes none of the CG current
vlop     lop_src 0  sin(0 0.4 2.30g)
vlon     lon_src 0  sin(0 -0.4 2.30g)
rlop     lop_src lo_in_p 50
rlon     lon_src lo_in_n 50
xref     iref    platform_iref
vctl     vctl    0  {vdd}
ven      en      0  {vdd}
vfc      fc      0  0
vhold    lo_hold 0  0
vstate   lo_state 0 0
vrange   range   0  {vdd}

xdut vdd 0 rf_in lo_in_p lo_in_n lo_hold lo_state vctl range iref en fc if_p if_n algmix_analog

rload    if_p    if_n 2k
cload    if_p    if_n 0.5p

* ----------------------------------------------------------------------
* Tone demodulation
* ----------------------------------------------------------------------
* The RF input is read over the first step alone, for the small-signal
* conversion gain, over 35 RF periods (14.34 ns).

bifi     ifi  0  v=v(if_p,if_n)*cos(2*pi*140e6*time)
bifq     ifq  0  v=v(if_p,if_n)*sin(2*pi*140e6*time)
brfi     rfi  0  v=v(rf_in)*cos(2*pi*2.44e9*time)
brfq     rfq  0  v=v(rf_in)*sin(2*pi*2.44e9*time)

.options klu

* ----------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------
* The run and every measure sit in the control block, with no dot
* analysis, because a saturation margin is the difference of two device
* vectors, which neither .meas nor a B-source can form. The probes name
* the VGA's schematic devices (trim, bleeders and cascodes).

.control
save v(if_p) v(if_n) v(ifi) v(ifq) v(rfi) v(rfq)
save @m.xdut.xvga.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xvga.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xvga.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xvga.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xvga.xmbp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvga.xmbp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvga.xmbp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvga.xmbp2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvga.xmbp3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvga.xmbp3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvga.xmbp4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvga.xmbp4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvga.xmbn1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvga.xmbn1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvga.xmbn2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvga.xmbn2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvga.xmbn3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvga.xmbn3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvga.xmbn4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xvga.xmbn4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvga.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xvga.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xvga.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xvga.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 8p 181.36n 0 8p

* input steps
echo "pin_1 = -50"
echo "pin_2 = -40"
echo "pin_3 = -34"
echo "pin_4 = -31"
echo "pin_5 = -29"
echo "pin_6 = -27"
echo "pin_7 = -25"
echo "pin_8 = -23"

* output amplitudes, V peak differential
meas tran i1 integ ifi from=20n  to=34.285714n
meas tran q1 integ ifq from=20n  to=34.285714n
meas tran i2 integ ifi from=41n  to=55.285714n
meas tran q2 integ ifq from=41n  to=55.285714n
meas tran i3 integ ifi from=62n  to=76.285714n
meas tran q3 integ ifq from=62n  to=76.285714n
meas tran i4 integ ifi from=83n  to=97.285714n
meas tran q4 integ ifq from=83n  to=97.285714n
meas tran i5 integ ifi from=104n to=118.285714n
meas tran q5 integ ifq from=104n to=118.285714n
meas tran i6 integ ifi from=125n to=139.285714n
meas tran q6 integ ifq from=125n to=139.285714n
meas tran i7 integ ifi from=146n to=160.285714n
meas tran q7 integ ifq from=146n to=160.285714n
meas tran i8 integ ifi from=167n to=181.285714n
meas tran q8 integ ifq from=167n to=181.285714n
let vout_1 = 2*sqrt(i1^2 + q1^2)*70e6
let vout_2 = 2*sqrt(i2^2 + q2^2)*70e6
let vout_3 = 2*sqrt(i3^2 + q3^2)*70e6
let vout_4 = 2*sqrt(i4^2 + q4^2)*70e6
let vout_5 = 2*sqrt(i5^2 + q5^2)*70e6
let vout_6 = 2*sqrt(i6^2 + q6^2)*70e6
let vout_7 = 2*sqrt(i7^2 + q7^2)*70e6
let vout_8 = 2*sqrt(i8^2 + q8^2)*70e6
print vout_1 vout_2 vout_3 vout_4 vout_5 vout_6 vout_7 vout_8

* conversion gain at the first step, IF over rf_in
meas tran rfi1 integ rfi from=20n to=34.344262n
meas tran rfq1 integ rfq from=20n to=34.344262n
let vrf_1 = 2*sqrt(rfi1^2 + rfq1^2)/14.344262e-9
let gain_db_1 = 20*log10(vout_1/vrf_1)
print vrf_1 gain_db_1

* saturation margin, |V_DS| - V_dsat, least from 20 ns on
let margin_mcp = @m.xdut.xvga.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xvga.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_mcn = @m.xdut.xvga.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xvga.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_mbp1 = @m.xdut.xvga.xmbp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xvga.xmbp1.msky130_fd_pr__pfet_01v8[vdsat]
let margin_mbp2 = @m.xdut.xvga.xmbp2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xvga.xmbp2.msky130_fd_pr__pfet_01v8[vdsat]
let margin_mbp3 = @m.xdut.xvga.xmbp3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xvga.xmbp3.msky130_fd_pr__pfet_01v8[vdsat]
let margin_mbp4 = @m.xdut.xvga.xmbp4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xvga.xmbp4.msky130_fd_pr__pfet_01v8[vdsat]
let margin_mbn1 = @m.xdut.xvga.xmbn1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xvga.xmbn1.msky130_fd_pr__pfet_01v8[vdsat]
let margin_mbn2 = @m.xdut.xvga.xmbn2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xvga.xmbn2.msky130_fd_pr__pfet_01v8[vdsat]
let margin_mbn3 = @m.xdut.xvga.xmbn3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xvga.xmbn3.msky130_fd_pr__pfet_01v8[vdsat]
let margin_mbn4 = @m.xdut.xvga.xmbn4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xvga.xmbn4.msky130_fd_pr__pfet_01v8[vdsat]
let margin_m3 = @m.xdut.xvga.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xvga.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_m4 = @m.xdut.xvga.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xvga.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran margin_mcp_min  min margin_mcp  from=20n to=181.36n
meas tran margin_mcn_min  min margin_mcn  from=20n to=181.36n
meas tran margin_mbp1_min min margin_mbp1 from=20n to=181.36n
meas tran margin_mbp2_min min margin_mbp2 from=20n to=181.36n
meas tran margin_mbp3_min min margin_mbp3 from=20n to=181.36n
meas tran margin_mbp4_min min margin_mbp4 from=20n to=181.36n
meas tran margin_mbn1_min min margin_mbn1 from=20n to=181.36n
meas tran margin_mbn2_min min margin_mbn2 from=20n to=181.36n
meas tran margin_mbn3_min min margin_mbn3 from=20n to=181.36n
meas tran margin_mbn4_min min margin_mbn4 from=20n to=181.36n
meas tran margin_m3_min   min margin_m3   from=20n to=181.36n
meas tran margin_m4_min   min margin_m4   from=20n to=181.36n

* least margin in each read window, p side
meas tran margin_mcp_1 min margin_mcp from=20n to=34.285714n
meas tran margin_mcp_2 min margin_mcp from=41n to=55.285714n
meas tran margin_mcp_3 min margin_mcp from=62n to=76.285714n
meas tran margin_mcp_4 min margin_mcp from=83n to=97.285714n
meas tran margin_mcp_5 min margin_mcp from=104n to=118.285714n
meas tran margin_mcp_6 min margin_mcp from=125n to=139.285714n
meas tran margin_mcp_7 min margin_mcp from=146n to=160.285714n
meas tran margin_mcp_8 min margin_mcp from=167n to=181.285714n
meas tran margin_mbp1_1 min margin_mbp1 from=20n to=34.285714n
meas tran margin_mbp1_2 min margin_mbp1 from=41n to=55.285714n
meas tran margin_mbp1_3 min margin_mbp1 from=62n to=76.285714n
meas tran margin_mbp1_4 min margin_mbp1 from=83n to=97.285714n
meas tran margin_mbp1_5 min margin_mbp1 from=104n to=118.285714n
meas tran margin_mbp1_6 min margin_mbp1 from=125n to=139.285714n
meas tran margin_mbp1_7 min margin_mbp1 from=146n to=160.285714n
meas tran margin_mbp1_8 min margin_mbp1 from=167n to=181.285714n
meas tran margin_m3_1 min margin_m3 from=20n to=34.285714n
meas tran margin_m3_2 min margin_m3 from=41n to=55.285714n
meas tran margin_m3_3 min margin_m3 from=62n to=76.285714n
meas tran margin_m3_4 min margin_m3 from=83n to=97.285714n
meas tran margin_m3_5 min margin_m3 from=104n to=118.285714n
meas tran margin_m3_6 min margin_m3 from=125n to=139.285714n
meas tran margin_m3_7 min margin_m3 from=146n to=160.285714n
meas tran margin_m3_8 min margin_m3 from=167n to=181.285714n
.endc

.end
