algmix model blocks, mixer load and VGA with the quad held
* ======================================================================
* model_chain.sp: mixer load and VGA over vctl and range
* ======================================================================
* The analog macro with its quad held high. The RF source is quiet and
* the stimulus is a current at the mixer output or at the IF port. The
* IF port has no load, so iif reads the VGA's own output impedance with
* its wire loads. Results are echoed as tagged lines for measure.model.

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
vctl     vctl    0  {vdd}
vrange   range   0  {vdd}
vlop     lo_in_p 0  0
vlon     lo_in_n 0  0

* ----------------------------------------------------------------------
* Quad held high
* ----------------------------------------------------------------------
* A top-level node named after a flattened net joins that net, so imix
* drives the mixer output of xa, which has no port.

xref     iref     platform_iref
vrf      rf_src   0  0
rrf      rf_src   rf_dc 50 noisy=0
cdc      rf_dc    rf_in 100p
xa vdd 0 rf_in lo_in_p lo_in_n lo_hold high vctl range iref en fc if_p if_n algmix_analog
imix     xa.mix_n xa.mix_p dc 0 ac 1
iif      if_n     if_p     dc 0 ac 0

* ----------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------

.control
set noaskquit
op
let supply = v(vdd)
set supply = $&supply

* mixer load
foreach freq 2.44e9 140e6
  ac lin 1 $freq $freq
  let zm_re = real(v(xa.mix_p) - v(xa.mix_n))
  let zm_im = imag(v(xa.mix_p) - v(xa.mix_n))
  echo "mix $freq $&zm_re $&zm_im"
end

* VGA gain from the mixer output and IF impedance, 140 MHz
foreach level 1 0
  let range_v = $level * $supply
  alter vrange dc = $&range_v
  if $level = 1
    set fractions = ( 0 0.3 0.4 0.5 0.6 1 )
  else
    set fractions = ( 0 1 )
  end
  foreach frac $fractions
    let ctl_v = $frac * $supply
    set ctl_v = $&ctl_v
    alter vctl dc = $ctl_v
    alter imix acmag = 1
    alter iif acmag = 0
    ac lin 1 140e6 140e6
    let gain = (v(if_p) - v(if_n)) / (v(xa.mix_p) - v(xa.mix_n))
    let av_re = real(gain)
    let av_im = imag(gain)
    set av_re = $&av_re
    set av_im = $&av_im
    alter imix acmag = 0
    alter iif acmag = 1
    ac lin 1 140e6 140e6
    let zo_re = real(v(if_p) - v(if_n))
    let zo_im = imag(v(if_p) - v(if_n))
    echo "vga $level $ctl_v $av_re $av_im $&zo_re $&zo_im"
  end
end

* IF chain noise at maximum gain, in the order of measure.noise
alter vrange dc = $supply
alter vctl dc = $supply
alter iif acmag = 0
alter imix acmag = 1
noise v(if_p, if_n) imix lin 1 140e6 140e6
echo "noise chain_if $&frequency $&inoise_spectrum $&onoise_spectrum"
noise v(xa.mix_p, xa.mix_n) imix lin 1 140e6 140e6
echo "noise chain_mix $&frequency $&inoise_spectrum $&onoise_spectrum"
noise v(xa.mix_p, xa.mix_n) imix lin 1 2.44e9 2.44e9
echo "noise chain_rf $&frequency $&inoise_spectrum $&onoise_spectrum"
.endc

.end
