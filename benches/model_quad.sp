algmix model blocks, quad commutation, LO drive and supply current
* ======================================================================
* model_quad.sp: quad commutation with the LO running
* ======================================================================
* The analog macro at maximum gain with the LO running and the RF
* source quiet. A current at 2.44 GHz pushed into node_a and pulled from
* node_b stands for the transconductor, and the quad turns it into IF
* at the mixer output. The LO buffer squares from its first cycle, so
* measure.model reads the last IF period of a 9.5 ns run, and the LO
* overlap and supply current over its last five LO periods.

.include header.spice
.include cells.spice
.include ../spice/algmix_analog.spice
.include platform_iref.spice

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

vsup     vdd     0  {vdd}
vrf      rf_src  0  0
rrf      rf_src  rf_dc 50
cdc      rf_dc   rf_in 100p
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

* A top-level node named after a flattened net joins that net, so bquad
* reaches the quad's sources, which have no port. 50 uA is about the
* transconductor's current at -40 dBm, and quad_drive is written with
* the waveforms so that measure.model reads the amplitude.

bdrive   quad_drive 0  v=50u*sin(2*pi*2.44e9*time)
bquad    xdut.node_b xdut.node_a i=v(quad_drive)

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 2p 9.5n 0 4p
wrdata model_quad.dat v(quad_drive) v(xdut.lo_p) v(xdut.lo_n) v(xdut.mix_p) v(xdut.mix_n) i(vsup)
.endc

.end
