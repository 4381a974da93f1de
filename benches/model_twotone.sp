algmix model blocks, IF chain two-tone with the quad held
* ======================================================================
* model_twotone.sp: third-order products of the low-range IF chain
* ======================================================================
* The analog macro with its quad held high, low range, vctl 0. Two
* equal currents at 140 and 150 MHz are pushed into the mixer output at
* two levels, 6 dB apart. The mixer output and the IF port are written
* from 79 ns, and measure.model reads the tones and the products at 130
* and 160 MHz over 80 to 180 ns.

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
vrange   range   0  0
vlop     lo_in_p 0  0
vlon     lo_in_n 0  0

* ----------------------------------------------------------------------
* Quad held high, two tones at the mixer output
* ----------------------------------------------------------------------
* Per tone 0.16 mA and then 0.32 mA, which put about as much swing on
* the mixer output as -27 and -21 dBm per tone at the RF pin.

xref     iref     platform_iref
vrf      rf_src   0  0
rrf      rf_src   rf_dc 50
cdc      rf_dc    rf_in 100p
xa vdd 0 rf_in lo_in_p lo_in_n lo_hold high vctl range iref en fc if_p if_n algmix_analog
rload    if_p     if_n 2k
cload    if_p     if_n 0.5p
vtone    tone_amp 0  0.16m
bmix     xa.mix_n xa.mix_p i=v(tone_amp)*(sin(2*pi*140e6*time)+sin(2*pi*150e6*time))

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 20p 180n 79n 50p
wrdata model_twotone_1.dat v(tone_amp) v(xa.mix_p) v(xa.mix_n) v(if_p) v(if_n)
alter vtone dc = 0.32m
tran 20p 180n 79n 50p
wrdata model_twotone_2.dat v(tone_amp) v(xa.mix_p) v(xa.mix_n) v(if_p) v(if_n)
.endc

.end
