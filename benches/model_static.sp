algmix model blocks, transconductor with the quad held
* ======================================================================
* model_static.sp: transconductor, match and noise, quad held
* ======================================================================
* One copy of the analog macro in each held LO state, at maximum gain.
* The source resistors are noiseless, so inoise holds every other
* source. Results are echoed as tagged lines for measure.model.

.include header.spice
.include cells.spice
.include ../spice/algmix_analog.spice
.include platform_iref.spice

* Every analysis below solves the operating point again. At ff_cold
* dynamic gmin stepping fails there and its slow fallback takes most of
* the run, while plain Newton with more iterations converges directly.
.option gminsteps=0 itl1=400

* ----------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------

vsup     vdd     0  {vdd}
ven      en      0  {vdd}
vfc      fc      0  0
vhold    lo_hold 0  {vdd}
vhigh    high    0  {vdd}
vlow     low     0  0
vctl     vctl    0  {vdd}
vrange   range   0  {vdd}
vlop     lo_in_p 0  0
vlon     lo_in_n 0  0

* ----------------------------------------------------------------------
* Quad held high and low
* ----------------------------------------------------------------------

xref_a   iref_a   platform_iref
vrf_a    rf_src_a 0  dc 0 ac 1
rrf_a    rf_src_a rf_dc_a 50 noisy=0
cdc_a    rf_dc_a  rf_in_a 100p
xa vdd 0 rf_in_a lo_in_p lo_in_n lo_hold high vctl range iref_a en fc if_p_a if_n_a algmix_analog
rload_a  if_p_a   if_n_a 2k
cload_a  if_p_a   if_n_a 0.5p

* A top-level node named after a flattened net joins that net, so iquad
* reaches the quad's sources, which have no port. It has no AC until the
* last analysis.

iquad    xa.node_b xa.node_a dc 0 ac 0

xref_b   iref_b   platform_iref
vrf_b    rf_src_b 0  dc 0 ac 1
rrf_b    rf_src_b rf_dc_b 50 noisy=0
cdc_b    rf_dc_b  rf_in_b 100p
xb vdd 0 rf_in_b lo_in_p lo_in_n lo_hold low vctl range iref_b en fc if_p_b if_n_b algmix_analog
rload_b  if_p_b   if_n_b 2k
cload_b  if_p_b   if_n_b 0.5p

* ----------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------

.control
set noaskquit

* output common mode
op
let common = (v(if_p_a) + v(if_n_a)) / 2
echo "op $&common"

* mixer output and pin admittance per volt on the pin
ac lin 1 2.44e9 2.44e9
let gain_a = (v(xa.mix_p) - v(xa.mix_n)) / v(rf_in_a)
let gain_b = (v(xb.mix_p) - v(xb.mix_n)) / v(rf_in_b)
let admit_a = (1 - v(rf_dc_a)) / 50 / v(rf_in_a)
let admit_b = (1 - v(rf_dc_b)) / 50 / v(rf_in_b)
let ga_re = real(gain_a)
let ga_im = imag(gain_a)
let gb_re = real(gain_b)
let gb_im = imag(gain_b)
let ya_re = real(admit_a)
let ya_im = imag(admit_a)
let yb_re = real(admit_b)
let yb_im = imag(admit_b)
echo "rf high $&ga_re $&ga_im $&ya_re $&ya_im"
echo "rf low $&gb_re $&gb_im $&yb_re $&yb_im"

* source to mixer output noise
noise v(xa.mix_p, xa.mix_n) vrf_a lin 1 2.44e9 2.44e9
echo "noise static_high $&frequency $&inoise_spectrum $&onoise_spectrum"
noise v(xb.mix_p, xb.mix_n) vrf_b lin 1 2.44e9 2.44e9
echo "noise static_low $&frequency $&inoise_spectrum $&onoise_spectrum"

* mixer output per ampere into the quad's sources
alter vrf_a acmag = 0
alter vrf_b acmag = 0
alter iquad acmag = 1
ac lin 1 2.44e9 2.44e9
let quad_re = real(v(xa.mix_p) - v(xa.mix_n))
let quad_im = imag(v(xa.mix_p) - v(xa.mix_n))
echo "quad $&quad_re $&quad_im"
.endc

.end
