DCO testbench: band edges, overlap, swing, fine step, slip divider shift and tank balance
* ==============================================================================================
* dco.sp                                  DCO band edges, fine range, swing, shift and balance
* ==============================================================================================
* Change codes with alter on the bench sources, not alterparam and reset: each reset re-expands
* the kit's models (about 2 s), which 139 runs cannot afford in 3 CPU-minutes.

.include blocks/coil_dco.spice
.include blocks/dco_core.spice
.include blocks/dco_bank.spice
.include blocks/dco_dac.spice
.include blocks/top/dco_assembly.spice
.include blocks/bias.spice
.include blocks/ilfd.spice
.include blocks/coil_ilfd.spice
.include blocks/slip_div2.spice
.include blocks/outbuf.spice

* ---------------------------------------------------------------------------------------------
* Codes at the start (changed by the control loop)
* ---------------------------------------------------------------------------------------------
.param band        = 32
.param fine        = 64
.param slip_enable = 1
.param ilfd_trim   = 8

* ---------------------------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
xbias   vdd 0 vdd vbn vbp bias

* ---------------------------------------------------------------------------------------------
* Logic inputs, each through a 1 kOhm driver impedance
* ---------------------------------------------------------------------------------------------
ven       en_source 0 {vdd}
ren       en_source en 1k
vb5       b5_source 0 {vdd*(floor(band/32)-2*floor(band/64))}
vb4       b4_source 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb3       b3_source 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2       b2_source 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1       b1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0       b0_source 0 {vdd*(band-2*floor(band/2))}
rb5       b5_source b5 1k
rb4       b4_source b4 1k
rb3       b3_source b3 1k
rb2       b2_source b2 1k
rb1       b1_source b1 1k
rb0       b0_source b0 1k
vd6       d6_source 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vd5       d5_source 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vd4       d4_source 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vd3       d3_source 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vd2       d2_source 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vd1       d1_source 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vd0       d0_source 0 {vdd*(fine-2*floor(fine/2))}
rd6       d6_source d6 1k
rd5       d5_source d5 1k
rd4       d4_source d4 1k
rd3       d3_source d3 1k
rd2       d2_source d2 1k
rd1       d1_source d1 1k
rd0       d0_source d0 1k
vslip     slip_source 0 {vdd*slip_enable}
rslip     slip_source slip_en 1k
vt3       t3_source 0 {vdd*(floor(ilfd_trim/8)-2*floor(ilfd_trim/16))}
vt2       t2_source 0 {vdd*(floor(ilfd_trim/4)-2*floor(ilfd_trim/8))}
vt1       t1_source 0 {vdd*(floor(ilfd_trim/2)-2*floor(ilfd_trim/4))}
vt0       t0_source 0 {vdd*(ilfd_trim-2*floor(ilfd_trim/2))}
rt3       t3_source t3 1k
rt2       t2_source t2 1k
rt1       t1_source t1 1k
rt0       t0_source t0 1k

* ---------------------------------------------------------------------------------------------
* DCO
* ---------------------------------------------------------------------------------------------
xdco vdd 0 tp tn vbp en b5 b4 b3 b2 b1 b0 d6 d5 d4 d3 d2 d1 d0 dco_assembly

* ---------------------------------------------------------------------------------------------
* Next stages on the tank
* ---------------------------------------------------------------------------------------------
* ILFD injection from tp, the ILFD running in its own coil at trim 8
* rdummy joins the ILFD's injection dummy to tn (1 mOhm) or, for the one-sided load of the
* cell without it, leaves it open (1 TOhm).
xilfd      vdd 0 tp dummy ilfd_p ilfd_n vdd vbn t3 t2 t1 t0 ilfd
rdummy     tn dummy 1m
xilfd_coil vdd 0 ilfd_p ilfd_n vdd coil_ilfd
* div2_cml and slip_xor inputs on the ILFD outputs, estimate
cl_ilfd_p  ilfd_p 0 30f
cl_ilfd_n  ilfd_n 0 30f

* slip divider clock inputs
xslip      vdd 0 slip_en tp tn slip_p slip_n vbn slip_div2
* slip_xor inputs on the divider outputs, estimate
cl_slip_p  slip_p 0 10f
cl_slip_n  slip_n 0 10f

* output buffer, driving its rated 100 fF a side
xoutbuf     vdd 0 tp tn out_p out_n vbn outbuf
cl_out_p    out_p 0 100f
cl_out_n    out_n 0 100f

* ---------------------------------------------------------------------------------------------
* Start-up kick
* ---------------------------------------------------------------------------------------------
* A 0.8 pC differential kick puts the tank near its final swing in the first cycle, so the
* frequency settles within two cycles and a run can stay short.
ikick tn tp pulse(0 20m 0 10p 10p 40p)

* rshunt (1 TOhm on every node) keeps the operating point converging when a load is left out.
.options method=trap klu noinit noopiter vntol=1e-5 abstol=1e-10 rshunt=1e12

.control
set num_threads=1

* ---------------------------------------------------------------------------------------------
* Job list
* ---------------------------------------------------------------------------------------------
* Jobs 0 to 127 are band edges: band j/2 at fine 0 (even j) or fine 127 (odd j), short runs.
* Jobs 128 and 129 settle the swing at the two ends of the range.
* Jobs 130 to 132 step the fine code across its MSB in the mid band; job 133 repeats fine 64
* with slip_div2 disabled and job 134 with the ILFD's injection dummy open. Jobs 132 and 134
* give the tank balance with and without the dummy. Jobs 135 to 138 step the fine code at both
* ends of the top band, where the step is largest.
let jobs      = 139
let mid_band  = 32
let job_band  = vector(139)
let job_fine  = vector(139)
let job_slip  = vector(139) * 0 + 1
let job_dummy = vector(139) * 0 + 1
let job_kind  = vector(139) * 0
let j = 0
while j < 128
  let job_band[$&j] = floor(j/2)
  let job_fine[$&j] = 127 * (j - 2*floor(j/2))
  let j = j + 1
end
let job_band[128] = 0
let job_fine[128] = 0
let job_kind[128] = 1
let job_band[129] = 63
let job_fine[129] = 127
let job_kind[129] = 1
let j = 130
while j < 135
  let job_band[$&j] = mid_band
  let job_fine[$&j] = 62 + j - 130
  let job_kind[$&j] = 2
  let j = j + 1
end
let job_fine[133]  = 64
let job_slip[133]  = 0
let job_fine[134]  = 64
let job_dummy[134] = 0
let j = 135
while j < 139
  let job_band[$&j] = 63
  let job_kind[$&j] = 2
  let j = j + 1
end
let job_fine[135] = 0
let job_fine[136] = 1
let job_fine[137] = 126
let job_fine[138] = 127

* ---------------------------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------------------------
* Short runs time 3 periods from the first rising crossing of tp - tn after the kick. They read
* within 5 MHz of a settled run, mostly because the ILFD has not started yet, and alike for
* neighbouring codes, so steps and overlaps keep their accuracy. Swing runs wait 8 periods and
* take the swing over the next 8. Fine-step runs wait 6 periods and time 16, which resolves a
* few kHz. Balance jobs take the side swings and outbuf's duty cycle over the fine-step window.
let high         = @vsupply[dc]
let frequency    = vector(139)
let swing        = vector(139)
let side_ratio   = vector(139)
let duty_pct     = vector(139)
let failures     = 0
let j = 0
while j < jobs
  let band = job_band[$&j]
  let fine = job_fine[$&j]
  alter vb5 dc = high * (floor(band/32) - 2*floor(band/64))
  alter vb4 dc = high * (floor(band/16) - 2*floor(band/32))
  alter vb3 dc = high * (floor(band/8) - 2*floor(band/16))
  alter vb2 dc = high * (floor(band/4) - 2*floor(band/8))
  alter vb1 dc = high * (floor(band/2) - 2*floor(band/4))
  alter vb0 dc = high * (band - 2*floor(band/2))
  alter vd6 dc = high * (floor(fine/64) - 2*floor(fine/128))
  alter vd5 dc = high * (floor(fine/32) - 2*floor(fine/64))
  alter vd4 dc = high * (floor(fine/16) - 2*floor(fine/32))
  alter vd3 dc = high * (floor(fine/8) - 2*floor(fine/16))
  alter vd2 dc = high * (floor(fine/4) - 2*floor(fine/8))
  alter vd1 dc = high * (floor(fine/2) - 2*floor(fine/4))
  alter vd0 dc = high * (fine - 2*floor(fine/2))
  alter vslip dc = high * job_slip[$&j]
  if job_dummy[$&j] = 1
    alter rdummy = 1m
  else
    alter rdummy = 1e12
  end
  let kind = job_kind[$&j]
  if kind = 0
    tran 6p 1.5n 0 6p
    let first = 1
    let last  = 4
  end
  if kind = 1
    tran 6p 6.5n 0 6p
    let first = 8
    let last  = 16
  end
  if kind = 2
    tran 6p 8n 0 6p
    let first = 6
    let last  = 22
  end

  * sentinels: a failed measure leaves them negative
  let time_first = -1
  let time_last  = -1
  let peak       = -1
  let trough     = 1
  let differential = v(tp) - v(tn)
  meas tran time_first when differential=0 rise=$&first td=100p
  meas tran time_last  when differential=0 rise=$&last td=100p
  if time_last > time_first
    meas tran peak   max differential from=$&time_first to=$&time_last
    meas tran trough min differential from=$&time_first to=$&time_last
  end
  if time_first > 0 and time_last > time_first and peak > 0
    let frequency[$&j] = (last - first) / (time_last - time_first)
    let swing[$&j]     = (peak - trough) / 2
  else
    let failures = failures + 1
    let frequency[$&j] = -1
    let swing[$&j]     = -1
    echo "Error: dco job $&j (band $&band, fine $&fine) has no frequency"
  end
  if j = 132 or j = 134
    let balance_from = time_first
    let balance_to   = time_last
    source benches/dco_balance.ctl
    if balance_ok = 1
      let side_ratio[$&j] = balance_ratio
      let duty_pct[$&j]   = balance_duty_pct
    else
      let failures = failures + 1
      echo "Error: dco job $&j has no tank balance"
    end
  end
  destroy all
  let j = j + 1
end

* ---------------------------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------------------------
* Band step n is the rise from band n to n+1 at fine 0; overlap n is how far fine 127 of band n
* reaches above fine 0 of band n+1, in units of that step. The fine range is the least of the
* bands' fine 0 to 127 spans, each in units of the larger band step next to it.
let bottom = vector(64)
let top    = vector(64)
let n = 0
while n < 64
  let even = 2*n
  let odd  = 2*n + 1
  let bottom[$&n] = frequency[$&even]
  let top[$&n]    = frequency[$&odd]
  let n = n + 1
end
let step_largest    = 0
let overlap_least   = 1e9
let non_monotonic   = 0
let n = 0
while n < 63
  let next = n + 1
  let bottom_step = bottom[$&next] - bottom[$&n]
  let top_step    = top[$&next] - top[$&n]
  if bottom_step <= 0 or top_step <= 0
    let non_monotonic = non_monotonic + 1
    echo "Error: dco band $&n to its neighbour does not raise the frequency"
  else
    let overlap = (top[$&n] - bottom[$&next]) / bottom_step
    if overlap < overlap_least
      let overlap_least = overlap
    end
    if bottom_step > step_largest
      let step_largest = bottom_step
    end
    if top_step > step_largest
      let step_largest = top_step
    end
  end
  let n = n + 1
end
let fine_bottom    = bottom
let fine_top       = top
let fine_lower     = vector(4)
let fine_upper     = vector(4)
let fine_lower[0]  = frequency[130]
let fine_upper[0]  = frequency[131]
let fine_lower[1]  = frequency[131]
let fine_upper[1]  = frequency[132]
let fine_lower[2]  = frequency[135]
let fine_upper[2]  = frequency[136]
let fine_lower[3]  = frequency[137]
let fine_upper[3]  = frequency[138]
source benches/dco_fine.ctl
let swing_least = minimum(swing[128,129])

let f_low_ghz           = minimum(bottom) / 1e9
let f_high_ghz          = maximum(top) / 1e9
let band_step_mhz_max   = step_largest / 1e6
let fine_lsb_khz_max    = fine_lsb_largest / 1e3
let enable_shift_mhz    = (frequency[132] - frequency[133]) / 1e6
let overlap_steps       = overlap_least
let swing_v             = swing_least
let swing_ratio         = side_ratio[132]
let duty_cycle_pct      = duty_pct[132]
let swing_ratio_no_dummy    = side_ratio[134]
let duty_cycle_pct_no_dummy = duty_pct[134]

if failures > 0 or non_monotonic > 0 or fine_ok = 0
  echo "Error: dco bench: $&failures failed runs, $&non_monotonic band inversions, fine figures ok $&fine_ok; no figures"
else
  echo "f_low_ghz = $&f_low_ghz"
  echo "f_high_ghz = $&f_high_ghz"
  echo "overlap_steps = $&overlap_steps"
  echo "swing_v = $&swing_v"
  echo "band_step_mhz_max = $&band_step_mhz_max"
  echo "fine_range_steps = $&fine_range_steps"
  echo "fine_range_band = $&fine_range_band"
  echo "fine_range_whole_steps = $&fine_range_whole_steps"
  echo "fine_lsb_khz_max = $&fine_lsb_khz_max"
  echo "enable_shift_mhz = $&enable_shift_mhz"
  echo "swing_ratio = $&swing_ratio"
  echo "duty_cycle_pct = $&duty_cycle_pct"
  echo "swing_ratio_no_dummy = $&swing_ratio_no_dummy"
  echo "duty_cycle_pct_no_dummy = $&duty_cycle_pct_no_dummy"
end

* ---------------------------------------------------------------------------------------------
* Table for the datasheet and the loop model
* ---------------------------------------------------------------------------------------------
let n = 0
while n < 64
  let f_bottom_mhz = bottom[$&n] / 1e6
  let f_top_mhz    = top[$&n] / 1e6
  echo "band $&n fine0_mhz $&f_bottom_mhz fine127_mhz $&f_top_mhz"
  let n = n + 1
end
let k = 128
while k < 139
  let f_mhz = frequency[$&k] / 1e6
  let swing_job = swing[$&k]
  echo "long job $&k frequency_mhz $&f_mhz swing_v $&swing_job"
  let k = k + 1
end
let k = 0
while k < length(fine_lower)
  let step_khz = (fine_upper[$&k] - fine_lower[$&k]) / 1e3
  echo "fine step $&k khz $&step_khz"
  let k = k + 1
end

* ---------------------------------------------------------------------------------------------
* Tuning curves for the plots
* ---------------------------------------------------------------------------------------------
* Write dco_curves.dat in the run folder, the working folder: the header always, so that no file
* of an earlier run is left, and the points only from a run without failures.
echo "# Written by benches/dco.sp (bench dco): short-run frequency at the fine rails of every band" > dco_curves.dat
echo "# band fine frequency_mhz" >> dco_curves.dat
if failures = 0 and non_monotonic = 0 and fine_ok = 1
  let n = 0
  while n < 64
    let f_bottom_mhz = bottom[$&n] / 1e6
    let f_top_mhz    = top[$&n] / 1e6
    echo "$&n 0 $&f_bottom_mhz" >> dco_curves.dat
    echo "$&n 127 $&f_top_mhz" >> dco_curves.dat
    echo >> dco_curves.dat
    let n = n + 1
  end
end
rusage
.endc
.end
