checker testbench: locked and slipped ILFD, hysteresis and filter corner
* ==============================================================================================
* checker.sp                                   Beat checker chain testbench
* ==============================================================================================
* The chain slip_div2 -> slip_xor -> slip_filter -> slip_comp runs from a DCO sine pair, with a
* second sine pair standing in for the ILFD tank. Devices are silent in transient, so a seeded
* gaussian source of 1 mV rms, stepped once a reference cycle, stands in for the comparator's
* input noise; without hysteresis it would flip a comparator at threshold every other cycle.

.include blocks/bias.spice
.include blocks/slip_div2.spice
.include blocks/slip_xor.spice
.include blocks/slip_filter.spice
.include blocks/slip_comp.spice

.param fin       = 3.2e9
.param enable    = 1
.param checker   = 1
.param tank_cm   = 0.7
.param tank_amp  = 0.4
.param ilfd_amp  = 0.3
.param ilfd_freq = 1.6e9
.param ilfd_deg  = 0
.param noise_rms = 1m
.param ramp_low  = 0
.param ramp_high = 0
.param ramp_time = 280n

* supplies and bias
vdd vdd 0 {vdd}
vsense_chain vdd vdd_chain 0
vsense_checker vdd vdd_checker 0
xbias vdd 0 vdd vbn vbp bias

* reference, CMOS edges through the clock driver
vref ref_source 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 10n)
rref ref_source ref 200
cref ref 0 5f

* enables through the register's and the logic's drives
* With checker = 0 the checker wakes 0.3 ns after a reference edge, as the logic's output does,
* so the comparator's first decision falls mid-cycle on an unsettled filter.
ven en_source 0 {enable*vdd}
ren en_source en 1k
cen en 0 5f
ven_checker en_checker_source 0 pwl(0 {checker*vdd} 52.8n {checker*vdd} 52.85n {vdd})
ren_checker en_checker_source en_checker 1k
cen_checker en_checker 0 5f

* DCO tank, 250 Ohm a side
vtp tp_source 0 sin({tank_cm} {tank_amp} {fin} 0 0 0)
vtn tn_source 0 sin({tank_cm} {tank_amp} {fin} 0 0 180)
rtp tp_source tp 250
rtn tn_source tn 250

* ILFD tank, 200 Ohm a side
vilfd_p ilfd_p_source 0 sin({vdd} {ilfd_amp} {ilfd_freq} 0 0 {ilfd_deg})
vilfd_n ilfd_n_source 0 sin({vdd} {ilfd_amp} {ilfd_freq} 0 0 {ilfd_deg+180})
rbp ilfd_p_source ilfd_p 200
rbn ilfd_n_source ilfd_n 200

* checker chain
* The noise and ramp sources sit in series with the comparator's positive input, and the ac
* sources in series with the XOR outputs, so the hysteresis and the filter corner both see the
* XOR's own loads. The ramp is the filtered XOR level that trips the comparator.
* Ramp: set the low state at -9 mV, step to +2 mV and ramp up to +9 mV, then step to -2 mV and
* ramp down to -9 mV, at 0.25 mV a reference cycle. This measures a hysteresis of 4 to 18 mV, and
* a trip outside its ramp voids the figure.
xdiv  vdd_chain 0 en tp tn div_p div_n vbn slip_div2
xxor  vdd_checker 0 en_checker div_p div_n ilfd_p ilfd_n xor_p xor_n vbn slip_xor
vac_p xor_p filter_in_p dc 0 ac 0.5
vac_n xor_n filter_in_n dc 0 ac 0.5 180
xfilt vdd_chain 0 filter_in_p filter_in_n filter_p filter_n slip_filter
vnoise filter_p noisy_p dc 0 trrandom(2 10n 0 {noise_rms} 0)
vramp comp_p noisy_p pwl(0 {-ramp_high} 40n {-ramp_high} 41n {ramp_low} 70n {ramp_low} {70n+ramp_time} {ramp_high} {71n+ramp_time} {-ramp_low} {100n+ramp_time} {-ramp_low} {100n+2*ramp_time} {-ramp_high})
xcomp vdd_checker 0 en_checker ref comp_p filter_n slip slip_comp
cslip slip 0 5f

* divider start state
* Start every run from the same divider state. From a balanced start the divider fell either
* way after a reset, which turned the ILFD phase by 180 degrees between runs.
.ic v(xdiv.master_p)=1.8 v(xdiv.master_n)=1.4 v(xdiv.slave_p)=1.8 v(xdiv.slave_n)=1.4

.control
set num_threads=1
let settle = 30n
let cycles = 32
let first_sample = 2
let grid   = 0.5n
let step   = 12.5p
let stop   = (first_sample + cycles)*10n + 10n
let output_frequency = 1.6e9
let locked = vector(6)
let level  = vector(6)
let state  = vector(6)
let phase  = vector(6)
let target = vector(6)
let target[0] = 0
let target[1] = 180
let target[2] = 90
let target[4] = 135
let target[5] = 225
let theta_divider = 0
let trip_up = 0
let trip_down = 0
let beat = 0
let beat_amplitude = 0
let current_on = 0
let current_off = 0
let rest = 0
let wake = 0
let corner = 0
let ramp_valid = 0
let window_start = first_sample*10n + 2.5n
let window_stop  = window_start + cycles*10n

* divider phase at the XOR pins, from a short run
tran $&step 14n 0 $&step
meas tran t_divider when v(div_p)=v(div_n) rise=1 td=8n
let const.theta_divider = -360*output_frequency*t_divider
setplot const

* hysteresis, slow ramp up then down with the chain at rest
alterparam enable = 0
alterparam ilfd_amp = 0
alterparam noise_rms = 0
alterparam ramp_low = 2m
alterparam ramp_high = 9m
reset
tran 0.5n 670n 0 25p
let ramp = v(comp_p) - v(noisy_p)
meas tran t_up   when v(slip)=0.9 rise=1 td=40n
meas tran t_down when v(slip)=0.9 fall=1 td=t_up
meas tran v_up   find ramp at=t_up
meas tran v_down find ramp at=t_down
let const.trip_up   = v_up
let const.trip_down = v_down
let const.ramp_valid = (t_up gt 70n) * (t_up lt 350n) * (t_down gt 380n) * (t_down lt 660n)
setplot const

* locked at 0, 180 and 90 degrees, then at the phase that puts the level on the threshold
* The level falls as the cosine of the phase for a sine ILFD, so its slope at quadrature is the
* level at 0 degrees per radian.
* Then at the nominal locking edges, 135 and 225 degrees: slip_div2's buffer puts the middle of
* the lock range near 180 degrees, and a divide-by-2's output moves at most 45 degrees from it
* across the range (the injection, at twice the output, by at most 90). The real edge phases come
* from the slip bench's never-flag runs on the transistor ILFD.
alterparam enable = 1
alterparam ilfd_amp = 0.3
alterparam noise_rms = 1m
alterparam ramp_low = 0
alterparam ramp_high = 0
let run = 0
while run < 7
  setplot const
  if run < 6
    if run eq 3
      let offset = (trip_up + trip_down)/2
      let feedback = (trip_up - trip_down)/2
      let quadrature = level[2] - (2*state[2] - 1)*feedback
      let target[3] = 90 + (quadrature - offset)*360/(pi*(level[0] - level[1]))
    end
    let deg = theta_divider - target[run]
    alterparam ilfd_freq = 1.6e9
  else
    let deg = theta_divider
    alterparam ilfd_freq = 1.616e9
  end
  alterparam ilfd_deg = $&deg
  reset
  tran $&grid $&stop 0 $&step

  * phase by which the ILFD lags the divider, at the XOR pins
  if run < 6
    meas tran t_a when v(div_p)=v(div_n) rise=1 td=$&settle
    meas tran t_b when v(ilfd_p)=v(ilfd_n) rise=1 td=t_a
    let const.phase[run] = 360*output_frequency*(t_b - t_a)
  end

  * checker supply current, locked at 180 degrees
  if run eq 1
    meas tran supply_on avg i(vsense_checker) from=$&window_start to=$&window_stop
    let const.current_on = supply_on
  end

  * comparator decisions, sampled 5.5 ns after each reference edge
  * The filtered level carries the comparator's feedback of +-half the hysteresis, so the
  * threshold phase is found from the level less that feedback.
  linearize v(slip) v(filter_p) v(filter_n)
  let start = floor(((first_sample*10n) + 8n)/grid + 0.5)
  let finish = start + cycles*20
  let filtered = v(filter_p)[start,finish] - v(filter_n)[start,finish]
  let count = 0
  let previous = floor(v(slip)[start]/1.8 + 0.5)
  let k = 1
  while k <= cycles
    let now = floor(v(slip)[start + k*20]/1.8 + 0.5)
    let count = count + abs(now - previous)
    let previous = now
    let k = k + 1
  end
  if run < 6
    let const.locked[run] = count
    let const.level[run] = mean(filtered)
    let const.state[run] = previous
  end
  if run eq 6
    let const.beat = count
    let const.beat_amplitude = (vecmax(filtered) - vecmin(filtered))/2
  end
  setplot const
  let run = run + 1
end

* checker off, then woken 0.3 ns after a reference edge, locked at 180 degrees
* The off current is averaged over the four reference cycles before the wake. After it the output
* must stay low, its rest level, so the wake itself adds no transition.
alterparam checker = 0
alterparam ilfd_freq = 1.6e9
let deg = theta_divider - 180
alterparam ilfd_deg = $&deg
reset
tran $&grid 160n 0 $&step
meas tran supply_off avg i(vsense_checker) from=12.5n to=52.5n
meas tran rest_high max v(slip) from=12.5n to=52.5n
let const.current_off = supply_off
let const.rest = rest_high
linearize v(slip)
let previous = floor(v(slip)[floor(48n/grid + 0.5)]/1.8 + 0.5)
let count = 0
let k = 0
while k < 10
  let now = floor(v(slip)[floor((58n + k*10n)/grid + 0.5)]/1.8 + 0.5)
  let count = count + abs(now - previous)
  let previous = now
  let k = k + 1
end
let const.wake = count
setplot const
alterparam checker = 1

* filter corner through the XOR's loads into the comparator
alterparam enable = 0
alterparam ilfd_amp = 0
reset
ac dec 40 1e6 1e10
let gain = mag(v(filter_p) - v(filter_n))
let gain_ratio = gain/gain[0]
meas ac f_corner when gain_ratio=0.7071 fall=1
let const.corner = f_corner
setplot const

* figures
let locked_max = vecmax(locked)
let hysteresis_mv = (trip_up - trip_down)*1e3
let offset_mv = (trip_up + trip_down)*0.5e3
let corner_mhz = corner/1e6
let beat_mv = beat_amplitude*1e3
let checker_on_ma  = current_on*1e3
let checker_off_ua = current_off*1e6
let rest_mv        = rest*1e3
let level_mv = level*1e3
let l0 = level_mv[0]
let l180 = level_mv[1]
let l90 = level_mv[2]
let lt = level_mv[3]
let wrapped = phase - 360*floor(phase/360 + 0.5)
let p0 = wrapped[0]
let p180 = abs(wrapped[1])
let p90 = wrapped[2]
let pt = wrapped[3]
let p135 = wrapped[4]
let p225 = wrapped[5] - 360*floor(wrapped[5]/360)
let n0 = locked[0]
let n180 = locked[1]
let n90 = locked[2]
let nt = locked[3]
let l135 = level_mv[4]
let l225 = level_mv[5]
* margin: the locked level's distance from the nearer trip point, positive outside the hysteresis
let margins = vector(2)
let margins[0] = abs(l135 - offset_mv) - hysteresis_mv/2
let margins[1] = abs(l225 - offset_mv) - hysteresis_mv/2
let locked_margin_mv = vecmin(margins)
echo "locked_transitions_max = $&locked_max"
echo "beat_transitions = $&beat"
if ramp_valid
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "hysteresis_mv = void, a trip fell outside its ramp"
end
echo "corner_mhz = $&corner_mhz"
if ramp_valid
  echo "offset_mv = $&offset_mv"
end
echo "beat_mv = $&beat_mv"
echo "transitions_0 = $&n0"
echo "transitions_180 = $&n180"
echo "transitions_90 = $&n90"
echo "transitions_threshold = $&nt"
echo "level_0_mv = $&l0"
echo "level_180_mv = $&l180"
echo "level_90_mv = $&l90"
echo "level_threshold_mv = $&lt"
echo "phase_0_deg = $&p0"
echo "phase_180_deg = $&p180"
echo "phase_90_deg = $&p90"
echo "phase_threshold_deg = $&pt"
echo "level_135_mv = $&l135"
echo "level_225_mv = $&l225"
echo "phase_135_deg = $&p135"
echo "phase_225_deg = $&p225"
if ramp_valid
  echo "locked_margin_mv = $&locked_margin_mv"
else
  echo "locked_margin_mv = void, a trip fell outside its ramp"
end
echo "checker_on_ma = $&checker_on_ma"
echo "checker_off_ua = $&checker_off_ua"
echo "rest_mv = $&rest_mv"
echo "wake_transitions = $&wake"
.endc
.end
