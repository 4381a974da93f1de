algmix_iq LO quadrature pulses at the quad gates
* ======================================================================
* lo_pulses.sp: lo_quad pulse width, overlap, phase and hold
* ======================================================================

.param sup   = {vdd}
.param lo_freq = 2.3e9
.param t_en  = 2n
.param t_fc  = 100n
.param t_end = 106n

* ----------------------------------------------------------------------
* Supplies, LO and controls
* ----------------------------------------------------------------------

vdd    vdd     0  {sup}

vlo_ip lo_isp  0  sin(0  0.4 {lo_freq} 0 0   0)
vlo_in lo_isn  0  sin(0 -0.4 {lo_freq} 0 0   0)
vlo_qp lo_qsp  0  sin(0  0.4 {lo_freq} 0 0 -90)
vlo_qn lo_qsn  0  sin(0 -0.4 {lo_freq} 0 0 -90)
rlo_ip lo_isp  lo_i_p  50
rlo_in lo_isn  lo_i_n  50
rlo_qp lo_qsp  lo_q_p  50
rlo_qn lo_qsn  lo_q_n  50

ven    en_src  0  pwl(0 0 {t_en} 0 {t_en+50p} {sup})
vfc    fc_src  0  pwl(0 0 {t_en} 0 {t_en+50p} {sup} {t_en+t_fc} {sup} {t_en+t_fc+50p} 0)
* each control through 300 ohm, as a kit buffer drives it in the macro
ren    en_src  en 300
rfc    fc_src  fc 300
vhold  hold_src 0 dc 0
vs0    s0_src  0  dc 0
vs1    s1_src  0  dc 0
rhold  hold_src lo_hold   300
rs0    s0_src   lo_state0 300
rs1    s1_src   lo_state1 300

xdut vdd 0 lo_i_p lo_i_n lo_q_p lo_q_n en fc lo_hold lo_state0 lo_state1 p0 p90 p180 p270 lo_quad

* ----------------------------------------------------------------------
* Quad gate loads
* ----------------------------------------------------------------------
* Each pulse drives two quad switches of W 20 nf 10, drawn as two units
* of W 10 nf 5, with the switch source at node_a level and the drain at
* the mixer output level, plus the pulse line from lo_quad to the quads.

vqs    qs  0  0.5
vqd    qd  0  1.5

.subckt quad_gate gate qs qd
xu1 qd gate qs 0 sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xu2 qd gate qs 0 sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xu3 qd gate qs 0 sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xu4 qd gate qs 0 sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
cw  gate 0 25f
.ends quad_gate

xl0    p0    qs qd quad_gate
xl90   p90   qs qd quad_gate
xl180  p180  qs qd quad_gate
xl270  p270  qs qd quad_gate

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* One transient wakes the cell at t_en with fc high for t_fc. The running
* figures come from four LO periods after fc has fallen, and the wake
* figure from the period that starts 90 ns after en. Each period is cut
* at the p0 rise: the edges of every pulse follow it in turn at vdd/2,
* and the next p0 rise closes the overlap of p270 with p0.
*
* The control block repeats t_en (2 ns) in its wake window. t_end is
* kept off a whole number of LO half periods, because ngspice then
* collapses the last time step and aborts the run.
*
* The hold check then runs four short transients in the same control
* block, one for each lo_state, and reads the levels over the last LO
* period.

.save v(vdd) i(vdd) v(p0) v(p90) v(p180) v(p270)
+ v(xdut.s_i) v(xdut.s_ib) v(xdut.s_q) v(xdut.s_qb)
.tran 2p {t_end} 0 4p

.control
run
let period = 1/2.3e9
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2

* pulse edges in one period from tstart, left in the vectors below
let width = vector(4)
let overlap = vector(4)
let centre = vector(4)
let duty = vector(4)

* running figures
let sum_width = vector(4) * 0
let sum_overlap = vector(4) * 0
let sum_duty = vector(4) * 0
let sum_phase = 0
let width_lo = 100
let width_hi = 0
let overlap_lo = 1e3
let overlap_hi = -1e3
let tstart = time[length(time)-1] - 2.5n
let cycles = 0
let twindow = tstart
while cycles < 4
  meas tran r0 when v(p0)=$&half rise=1 from=$&tstart > /dev/null
  meas tran f0 when v(p0)=$&half fall=1 from=$&r0 > /dev/null
  meas tran r90 when v(p90)=$&half rise=1 from=$&r0 > /dev/null
  meas tran f90 when v(p90)=$&half fall=1 from=$&r90 > /dev/null
  meas tran r180 when v(p180)=$&half rise=1 from=$&r90 > /dev/null
  meas tran f180 when v(p180)=$&half fall=1 from=$&r180 > /dev/null
  meas tran r270 when v(p270)=$&half rise=1 from=$&r180 > /dev/null
  meas tran f270 when v(p270)=$&half fall=1 from=$&r270 > /dev/null
  meas tran rnext when v(p0)=$&half rise=1 from=$&r270 > /dev/null
  meas tran si_r when v(xdut.s_i)=$&half rise=1 from=$&r0 > /dev/null
  meas tran si_f when v(xdut.s_i)=$&half fall=1 from=$&si_r > /dev/null
  meas tran sib_r when v(xdut.s_ib)=$&half rise=1 from=$&r0 > /dev/null
  meas tran sib_f when v(xdut.s_ib)=$&half fall=1 from=$&sib_r > /dev/null
  meas tran sq_r when v(xdut.s_q)=$&half rise=1 from=$&r0 > /dev/null
  meas tran sq_f when v(xdut.s_q)=$&half fall=1 from=$&sq_r > /dev/null
  meas tran sqb_r when v(xdut.s_qb)=$&half rise=1 from=$&r0 > /dev/null
  meas tran sqb_f when v(xdut.s_qb)=$&half fall=1 from=$&sqb_r > /dev/null
  let width[0] = 100*(f0 - r0)/period
  let width[1] = 100*(f90 - r90)/period
  let width[2] = 100*(f180 - r180)/period
  let width[3] = 100*(f270 - r270)/period
  let overlap[0] = 1e12*(f0 - r90)
  let overlap[1] = 1e12*(f90 - r180)
  let overlap[2] = 1e12*(f180 - r270)
  let overlap[3] = 1e12*(f270 - rnext)
  let duty[0] = 100*(si_f - si_r)/period
  let duty[1] = 100*(sib_f - sib_r)/period
  let duty[2] = 100*(sq_f - sq_r)/period
  let duty[3] = 100*(sqb_f - sqb_r)/period
  let phase = 360/period*((f90 + r90 + f270 + r270 - f0 - r0 - f180 - r180)/4 - period/4)
  let sum_width = sum_width + width
  let sum_overlap = sum_overlap + overlap
  let sum_duty = sum_duty + duty
  let sum_phase = sum_phase + phase
  if vecmin(width) < width_lo
    let width_lo = vecmin(width)
  end
  if vecmax(width) > width_hi
    let width_hi = vecmax(width)
  end
  if vecmin(overlap) < overlap_lo
    let overlap_lo = vecmin(overlap)
  end
  if vecmax(overlap) > overlap_hi
    let overlap_hi = vecmax(overlap)
  end
  let tstart = rnext - 10p
  let cycles = cycles + 1
end
let twindow_end = tstart + 10p
let width_mean = sum_width/4
let duty_mean = sum_duty/4
let overlap_mean = sum_overlap/4
let phase_error = sum_phase/4

meas tran current avg i(vdd) from=$&twindow to=$&twindow_end > /dev/null
let idd = -1e3*current
meas tran peak0 max v(p0) from=$&twindow to=$&twindow_end > /dev/null
meas tran peak90 max v(p90) from=$&twindow to=$&twindow_end > /dev/null
meas tran peak180 max v(p180) from=$&twindow to=$&twindow_end > /dev/null
meas tran peak270 max v(p270) from=$&twindow to=$&twindow_end > /dev/null
meas tran low0 min v(p0) from=$&twindow to=$&twindow_end > /dev/null
meas tran low90 min v(p90) from=$&twindow to=$&twindow_end > /dev/null
meas tran low180 min v(p180) from=$&twindow to=$&twindow_end > /dev/null
meas tran low270 min v(p270) from=$&twindow to=$&twindow_end > /dev/null
let peaks = vector(4)
let peaks[0] = peak0
let peaks[1] = peak90
let peaks[2] = peak180
let peaks[3] = peak270
let lows = vector(4)
let lows[0] = low0
let lows[1] = low90
let lows[2] = low180
let lows[3] = low270
let overshoot = 1e3*(vecmax(peaks) - supply)
let undershoot = -1e3*vecmin(lows)

* wake: the period from 90 ns after en against the running widths
let tstart = 2n + 90n
meas tran r0 when v(p0)=$&half rise=1 from=$&tstart > /dev/null
meas tran f0 when v(p0)=$&half fall=1 from=$&r0 > /dev/null
meas tran r90 when v(p90)=$&half rise=1 from=$&r0 > /dev/null
meas tran f90 when v(p90)=$&half fall=1 from=$&r90 > /dev/null
meas tran r180 when v(p180)=$&half rise=1 from=$&r90 > /dev/null
meas tran f180 when v(p180)=$&half fall=1 from=$&r180 > /dev/null
meas tran r270 when v(p270)=$&half rise=1 from=$&r180 > /dev/null
meas tran f270 when v(p270)=$&half fall=1 from=$&r270 > /dev/null
let width[0] = 100*(f0 - r0)/period
let width[1] = 100*(f90 - r90)/period
let width[2] = 100*(f180 - r180)/period
let width[3] = 100*(f270 - r270)/period
let wake_error = vecmax(abs(width - width_mean))

let width_p0 = width_mean[0]
let width_p90 = width_mean[1]
let width_p180 = width_mean[2]
let width_p270 = width_mean[3]
let duty_i = duty_mean[0]
let duty_ib = duty_mean[1]
let duty_q = duty_mean[2]
let duty_qb = duty_mean[3]
echo "width_min_pct = $&width_lo"
echo "width_max_pct = $&width_hi"
echo "width_p0_pct = $&width_p0"
echo "width_p90_pct = $&width_p90"
echo "width_p180_pct = $&width_p180"
echo "width_p270_pct = $&width_p270"
echo "overlap_min_ps = $&overlap_lo"
echo "overlap_max_ps = $&overlap_hi"
echo "duty_i_pct = $&duty_i"
echo "duty_ib_pct = $&duty_ib"
echo "duty_q_pct = $&duty_q"
echo "duty_qb_pct = $&duty_qb"
echo "phase_error_deg = $&phase_error"
echo "idd_ma = $&idd"
echo "overshoot_mv = $&overshoot"
echo "undershoot_mv = $&undershoot"
echo "wake_width_error_pct = $&wake_error"
set supply_level = "$&supply"

* hold: each state for 8 ns, levels over the last LO period. Every
* tran opens a new plot, so the results are carried in shell variables.
alter vhold dc = $supply_level

* state 0: p0 and p90 held on
alter vs1 dc = 0
alter vs0 dc = 0
tran 5p 8n
meas tran on0 min v(p0) from=7.5n to=8n > /dev/null
meas tran on1 min v(p90) from=7.5n to=8n > /dev/null
meas tran off2 max v(p180) from=7.5n to=8n > /dev/null
meas tran off3 max v(p270) from=7.5n to=8n > /dev/null
let high = on0
if on1 < high
  let high = on1
end
let low = off2
if off3 > low
  let low = off3
end
set high0 = "$&high"
set low0 = "$&low"

* state 1: p90 and p180 held on
alter vs1 dc = 0
alter vs0 dc = $supply_level
tran 5p 8n
meas tran on1 min v(p90) from=7.5n to=8n > /dev/null
meas tran on2 min v(p180) from=7.5n to=8n > /dev/null
meas tran off0 max v(p0) from=7.5n to=8n > /dev/null
meas tran off3 max v(p270) from=7.5n to=8n > /dev/null
let high = on1
if on2 < high
  let high = on2
end
let low = off0
if off3 > low
  let low = off3
end
set high1 = "$&high"
set low1 = "$&low"

* state 2: p180 and p270 held on
alter vs1 dc = $supply_level
alter vs0 dc = 0
tran 5p 8n
meas tran on2 min v(p180) from=7.5n to=8n > /dev/null
meas tran on3 min v(p270) from=7.5n to=8n > /dev/null
meas tran off0 max v(p0) from=7.5n to=8n > /dev/null
meas tran off1 max v(p90) from=7.5n to=8n > /dev/null
let high = on2
if on3 < high
  let high = on3
end
let low = off0
if off1 > low
  let low = off1
end
set high2 = "$&high"
set low2 = "$&low"

* state 3: p270 and p0 held on
alter vs1 dc = $supply_level
alter vs0 dc = $supply_level
tran 5p 8n
meas tran on3 min v(p270) from=7.5n to=8n > /dev/null
meas tran on0 min v(p0) from=7.5n to=8n > /dev/null
meas tran off1 max v(p90) from=7.5n to=8n > /dev/null
meas tran off2 max v(p180) from=7.5n to=8n > /dev/null
let high = on3
if on0 < high
  let high = on0
end
let low = off1
if off2 > low
  let low = off2
end
set high3 = "$&high"
set low3 = "$&low"

* hold figures
let highs = vector(4)
let lows = vector(4)
let highs[0] = $high0
let lows[0] = $low0
let highs[1] = $high1
let lows[1] = $low1
let highs[2] = $high2
let lows[2] = $low2
let highs[3] = $high3
let lows[3] = $low3
let hold_fails = 4*mean(highs lt 0.9*$supply_level) + 4*mean(lows gt 0.1*$supply_level)
let hold_high_pct = 100*vecmin(highs)/$supply_level
let hold_low_pct = 100*vecmax(lows)/$supply_level
echo "hold_fails = $&hold_fails"
echo "hold_high_min_pct = $&hold_high_pct"
echo "hold_low_max_pct = $&hold_low_pct"
.endc

.end
