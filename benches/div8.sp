div8 testbench: output frequency, power and clock range
* ==============================================================================================
* div8.sp                                      TSPC divider frequency and power testbench
* ==============================================================================================
* The clock comes from an inverter-like driver (50 ps edges through 300 Ohm). div and divb drive
* the detector itself; the state bits carry an estimate of a logic input and its wire.
* A trial at clock frequency fclk counts edges over 32 clock periods after reset: div and divb
* must rise 4 times, state0 cross 16 times, state1 and state2 cross 8 times each. The searches
* stop at 8 GHz and 10 MHz; a bound that passes is printed as the figure. Keep the time step at
* 1 ns or less in slow trials: longer trapezoidal steps gave false extra crossings at 1 MHz.

.include blocks/div8_tspc.spice
.include blocks/bbpd.spice

.param fclk=800e6
.param period={1/fclk}
.param edge={min(50p, period/4)}
.csparam supply={vdd}

* supplies, divider measured alone
vsupply vdd_source 0 {vdd}
vsense vdd_source vdd 0
vdetector vdd_detector 0 {vdd}

* clock from the CML-to-CMOS converter's output stage
vclk clk_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 300

* reset released a quarter period before the first clock edge
vrst rst_source 0 pwl(0 0 {period/4} 0 {period/4+edge} {vdd})
rrst rst_source rst_n 1k

xdut vdd 0 clk rst_n div divb state2 state1 state0 div8_tspc

* detector as the load of div and divb, its reference at the divided rate
vref ref_source 0 pulse(0 {vdd} {2*period} {edge} {edge} {4*period-edge} {8*period})
rref ref_source ref 200
xdetector vdd_detector 0 ref div divb early bbpd
cearly early 0 10f
cw_div div 0 10f
cw_divb divb 0 10f

* logic inputs and wire
cstate2 state2 0 10f
cstate1 state1 0 10f
cstate0 state0 0 10f

.control
* State lives in variables: each tran makes a new plot and hides earlier vectors.
let level = $&supply/2
set threshold = "$&level"

* nominal run at 800 MHz, counts over 64 periods
alterparam fclk=800e6
reset
tran 6.25p 100n 0 6.25p
let n = length(time)
let moment = time[1,n-1]
let mask = (moment gt 8.25*1.25n) * (moment lt 72.25*1.25n)
let bit = v(div) gt $threshold
let div_rises = mean(mask*bit[1,n-1]*(1 - bit[0,n-2]))*(n-1)
let bit = v(state0) gt $threshold
let state0_crossings = mean(mask*abs(bit[1,n-1] - bit[0,n-2]))*(n-1)
let bit = v(state1) gt $threshold
let state1_crossings = mean(mask*abs(bit[1,n-1] - bit[0,n-2]))*(n-1)
let bit = v(state2) gt $threshold
let state2_crossings = mean(mask*abs(bit[1,n-1] - bit[0,n-2]))*(n-1)
let good = (div_rises eq 8) & (state0_crossings eq 32) & (state1_crossings eq 16) & (state2_crossings eq 16)
echo "nominal: div $&div_rises state0 $&state0_crossings state1 $&state1_crossings state2 $&state2_crossings"
if not good
  echo "error: wrong count at 800 MHz"
  quit 1
end
meas tran div8_rise_first when v(div)=$threshold rise=2
meas tran div8_rise_last when v(div)=$threshold rise=10
meas tran div8_supply_current avg i(vsense) from=div8_rise_first to=div8_rise_last
let fout = 8/(div8_rise_last - div8_rise_first)*1e-6
let power = div8_supply_current*$&supply*1e3
set fout_value = "$&fout"
set power_value = "$&power"

* edges into the detector
let level = 0.1*$&supply
set low_level = "$&level"
let level = 0.9*$&supply
set high_level = "$&level"
meas tran div8_div_low when v(div)=$low_level rise=5
meas tran div8_div_high when v(div)=$high_level rise=5
meas tran div8_div_cross when v(div)=$threshold rise=5
let start_value = div8_div_cross - 2n
set start = "$&start_value"
meas tran div8_divb_high when v(divb)=$high_level fall=1 td=$start
meas tran div8_divb_low when v(divb)=$low_level fall=1 td=$start
meas tran div8_divb_cross when v(divb)=$threshold fall=1 td=$start
let edge_value = max(div8_div_high - div8_div_low, div8_divb_low - div8_divb_high)*1e12
let skew_value = abs(div8_div_cross - div8_divb_cross)*1e12
set edge_ps = "$&edge_value"
set skew_ps = "$&skew_value"

* max (side 1) and min (side 2) clock frequency, log bisection of 6 steps after the far end
set search_failed = 0
foreach side 1 2
  if $side eq 1
    set pass = 800
    set fail = 8000
  else
    set pass = 800
    set fail = 10
  end
  set trial = $fail
  repeat 7
    let period_value = 1e-6/$trial
    set period = "$&period_value"
    let frequency_value = $trial*1e6
    alterparam fclk=$&frequency_value
    reset
    let step_value = min(period_value/100, 1n)
    let stop_value = 41*period_value
    tran $&step_value $&stop_value 0 $&step_value

    * count edges over 32 clock periods
    let n = length(time)
    let moment = time[1,n-1]
    let mask = (moment gt 8.25*$period) * (moment lt 40.25*$period)
    let bit = v(div) gt $threshold
    let div_rises = mean(mask*bit[1,n-1]*(1 - bit[0,n-2]))*(n-1)
    let bit = v(divb) gt $threshold
    let divb_rises = mean(mask*bit[1,n-1]*(1 - bit[0,n-2]))*(n-1)
    let bit = v(state0) gt $threshold
    let state0_crossings = mean(mask*abs(bit[1,n-1] - bit[0,n-2]))*(n-1)
    let bit = v(state1) gt $threshold
    let state1_crossings = mean(mask*abs(bit[1,n-1] - bit[0,n-2]))*(n-1)
    let bit = v(state2) gt $threshold
    let state2_crossings = mean(mask*abs(bit[1,n-1] - bit[0,n-2]))*(n-1)
    let good = (div_rises eq 4) & (divb_rises eq 4) & (state0_crossings eq 16) & (state1_crossings eq 8) & (state2_crossings eq 8)
    echo "trial: $trial MHz, div $&div_rises divb $&divb_rises state0 $&state0_crossings state1 $&state1_crossings state2 $&state2_crossings"

    * A far end that passes ends the search there, and the figure is that bound.
    if good
      set pass = $trial
      if $trial eq $fail
        echo "search bound reached: divides at $trial MHz"
        break
      end
    else
      set fail = $trial
    end
    let next = sqrt($pass*$fail)
    set trial = "$&next"
  end
  if $side eq 1
    set fmax = $pass
  else
    set fmin = $pass
  end
end

echo "div8.fout_mhz = $fout_value"
echo "div8.power_mw = $power_value"
echo "div8.edge_ps = $edge_ps"
echo "div8.skew_ps = $skew_ps"
echo "div8.fmax_mhz = $fmax"
echo "div8.fmin_mhz = $fmin"
.endc
.end
