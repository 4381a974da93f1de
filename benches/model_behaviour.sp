algmix behavioural model, gain, noise and intercept
* ======================================================================
* model_behaviour.sp: runs of the fitted Verilog-A model
* ======================================================================
* The model stands for the RF path at the IF, so every source here runs
* at or near 140 MHz and the pin needs no DC block. measure.model writes
* model_params.spice and links the compiled model beside this deck.

.include header.spice
.include model_params.spice
.options reltol=1e-6

* ----------------------------------------------------------------------
* Sources and load
* ----------------------------------------------------------------------
* Two tones of -30 dBm available each, at 138 and 142 MHz. In .ac and
* .noise only vtone_a counts.

.param tone_emf={2*sqrt(2*50*1e-3*10**(-30/10))}

vsup     vdd     0  {vdd}
vctl     vctl    0  {vdd}
vrange   range   0  {vdd}
vtone_a  src_a   0  dc 0 ac 1 sin(0 {tone_emf} 138meg)
vtone_b  src     src_a  sin(0 {tone_emf} 142meg)
rsrc     src     rf_in  50 noisy=0
nmodel   vdd 0 rf_in vctl range if_p if_n algmix_fit
rload    if_p    if_n 2k
cload    if_p    if_n 0.5p

* ----------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------

.control
pre_osdi algmix.osdi
set noaskquit
set wr_singlescale
set wr_vecnames

* supply current
op
let supply = v(vdd)
set supply = $&supply
let idd = -i(vsup)
echo "op $&idd"

* gain from the pin and match over vctl in both ranges
* The source gives 1 V behind 50 ohm, so S11 = 2 v(rf_in) - 1.
foreach level 1 0
  let range_v = $level * $supply
  alter vrange dc = $&range_v
  foreach frac 0 0.3 0.4 0.5 0.6 0.7 1
    let ctl_v = $frac * $supply
    set ctl_v = $&ctl_v
    alter vctl dc = $ctl_v
    ac lin 1 140e6 140e6
    let gain = mag((v(if_p) - v(if_n)) / v(rf_in))
    let reflection = 2 * v(rf_in) - 1
    let s11_re = real(reflection)
    let s11_im = imag(reflection)
    echo "gain $level $ctl_v $&gain $&s11_re $&s11_im"
  end
end

* noise at maximum gain
alter vrange dc = $supply
alter vctl dc = $supply
noise v(if_p, if_n) vtone_a lin 1 140e6 140e6
echo "noise model $&frequency $&inoise_spectrum $&onoise_spectrum"

* two tones at minimum gain in the low range
alter vrange dc = 0
alter vctl dc = 0
tran 20p 560n 0 50p
wrdata model_two_tone.dat v(src) v(if_p) v(if_n)
.endc

.end
