algmix model blocks, compression with the quad held
* ======================================================================
* model_compression.sp: transconductor and IF chain compression
* ======================================================================
* The analog macro with its quad held high and vctl at 0. The first run
* steps an RF tone at the pin. The second steps a current at the mixer
* output through the low range and then the high range. Each amplitude
* is written with the waveforms, and measure.model reads every step
* from its plateau.

.include header.spice
.include cells.spice
.include ../spice/algmix_analog.spice
.include platform_iref.spice

* ----------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------

vsup     vdd     0  {vdd}
ven      en      0  {vdd}
vfc      fc      0  0
vhold    lo_hold 0  {vdd}
vhigh    high    0  {vdd}
vctl     vctl    0  0
vlop     lo_in_p 0  0
vlon     lo_in_n 0  0

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* RF EMF for -25, -16, -12, -9 and -6 dBm available, 3.1 ns a step.
* Mixer-output current 0.1 to 1.7 mA peak, 14.3 ns (two IF periods) a
* step, in the low range and then in the high range.

.param trf=3.1n tif=14.2857n
.param a1={2*sqrt(2*50*1e-3*10**(-25/10))}
.param a2={2*sqrt(2*50*1e-3*10**(-16/10))}
.param a3={2*sqrt(2*50*1e-3*10**(-12/10))}
.param a4={2*sqrt(2*50*1e-3*10**(-9/10))}
.param a5={2*sqrt(2*50*1e-3*10**(-6/10))}

vrfamp   rf_amp  0  pwl(0 {a1} {trf} {a1} {trf+10p} {a2} {2*trf} {a2} {2*trf+10p} {a3}
+                       {3*trf} {a3} {3*trf+10p} {a4} {4*trf} {a4} {4*trf+10p} {a5})
vifamp   if_amp  0  pwl(0 0.1m {tif} 0.1m {tif+10p} 0.5m {2*tif} 0.5m {2*tif+10p} 0.9m
+                       {3*tif} 0.9m {3*tif+10p} 1.3m {4*tif} 1.3m {4*tif+10p} 1.7m
+                       {5*tif} 1.7m {5*tif+10p} 0.1m {6*tif} 0.1m {6*tif+10p} 0.5m
+                       {7*tif} 0.5m {7*tif+10p} 0.9m {8*tif} 0.9m {8*tif+10p} 1.3m
+                       {9*tif} 1.3m {9*tif+10p} 1.7m)
* range through 50 ohm with a 0.5 ns edge, as from a kit buffer
vrange   range_src 0  pwl(0 0 {5*tif} 0 {5*tif+0.5n} {vdd})
rrange   range_src range 50
vrfon    rf_on   0  1
vifon    if_on   0  0

* A top-level node named after a flattened net joins that net, so bmix
* drives the mixer output of xa, which has no port.

xref     iref    platform_iref
brf      rf_src  0  v=v(rf_on)*v(rf_amp)*sin(2*pi*2.44e9*time)
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p
xa vdd 0 rf_in lo_in_p lo_in_n lo_hold high vctl range iref en fc if_p if_n algmix_analog
rload    if_p    if_n 2k
cload    if_p    if_n 0.5p
bmix     xa.mix_n xa.mix_p i=v(if_on)*v(if_amp)*sin(2*pi*140e6*time)

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 5p 15.5n 0 10p
wrdata model_rf.dat v(rf_amp) v(rf_in) v(xa.mix_p) v(xa.mix_n)
alter vrfon dc = 0
alter vifon dc = 1
tran 20p 142.9n 0 100p
wrdata model_if.dat v(if_amp) v(range) v(xa.mix_p) v(xa.mix_n) v(if_p) v(if_n)
.endc

.end
