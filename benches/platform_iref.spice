* ======================================================================
* platform_iref.spice: platform's 20 uA reference into the iref pin
* ======================================================================

.subckt platform_iref pin params: cline=2p ton=0

.param level  = 20u
.param tstep  = {max(ton, 1p)}
.param istart = {ton > 0 ? 0 : level}

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------
* The platform's own supply keeps the reference current out of the
* macro's supply current. The ideal current stands for the platform's
* bias. It runs from the operating point, or starts at ton if ton is
* above zero.

vsup     sup     0      {vdd}
ibias    diode   0      pwl(0 {istart} {tstep} {istart} {tstep + 1n} {level})

* ----------------------------------------------------------------------
* Mirror and line
* ----------------------------------------------------------------------
* The platform's mirror is W 8 L 1. vpin reads the pin current.

xdiode   diode   diode  sup sup  sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout     drain   diode  sup sup  sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpin     drain   pin    0
cline    pin     0      {cline}

.ends platform_iref
