*ng_script
* ==============================================================================================
* dco_balance.ctl                        Tank side ratio and output duty cycle
* ==============================================================================================
* Source it after a transient, with the window balance_from to balance_to set. A missing or
* flat signal leaves balance_ok at 0.

let balance_ok       = 0
let balance_ratio    = -1
let balance_duty_pct = -1
let balance_periods  = 12

* swing of each tank side
let balance_tp_high = -1
let balance_tp_low  = 1e3
let balance_tn_high = -1
let balance_tn_low  = 1e3
meas tran balance_tp_high max v(tp) from=$&balance_from to=$&balance_to
meas tran balance_tp_low  min v(tp) from=$&balance_from to=$&balance_to
meas tran balance_tn_high max v(tn) from=$&balance_from to=$&balance_to
meas tran balance_tn_low  min v(tn) from=$&balance_from to=$&balance_to
let balance_tp_swing = balance_tp_high - balance_tp_low
let balance_tn_swing = balance_tn_high - balance_tn_low

* duty cycle of out_p - out_n over whole periods
* Take rises and falls counted from the same start, so a fall before the first rise gives a
* negative high time, which one period puts right.
let balance_output_difference = v(out_p) - v(out_n)
let balance_rise_sum     = 0
let balance_fall_sum     = 0
let balance_missed       = 0
let balance_rise_first   = -1
let balance_rise_last    = -1
let balance_last_index   = balance_periods + 1
meas tran balance_rise_first when balance_output_difference=0 rise=1 td=$&balance_from
meas tran balance_rise_last  when balance_output_difference=0 rise=$&balance_last_index td=$&balance_from
let balance_index = 1
while balance_index <= balance_periods
  let balance_rise_time = -1
  let balance_fall_time = -1
  meas tran balance_rise_time when balance_output_difference=0 rise=$&balance_index td=$&balance_from
  meas tran balance_fall_time when balance_output_difference=0 fall=$&balance_index td=$&balance_from
  if balance_rise_time < 0 or balance_fall_time < 0
    let balance_missed = balance_missed + 1
  end
  let balance_rise_sum = balance_rise_sum + balance_rise_time
  let balance_fall_sum = balance_fall_sum + balance_fall_time
  let balance_index = balance_index + 1
end

if balance_tp_swing > 0 and balance_tn_swing > 0 and balance_missed = 0 and balance_rise_first > 0 and balance_rise_last > balance_rise_first
  let balance_period  = (balance_rise_last - balance_rise_first) / balance_periods
  let balance_high    = (balance_fall_sum - balance_rise_sum) / balance_periods
  if balance_high < 0
    let balance_high = balance_high + balance_period
  end
  let balance_ratio    = balance_tp_swing / balance_tn_swing
  let balance_duty_pct = 100 * balance_high / balance_period
  let balance_ok       = 1
end
