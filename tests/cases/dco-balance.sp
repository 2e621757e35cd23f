DCO balance measurement on signals of known swing ratio and duty cycle
* ==============================================================================================
* dco-balance.sp                         Known answers for benches/dco_balance.ctl
* ==============================================================================================
* Run from the project's root: ngspice -b tests/cases/dco-balance.sp. Exits 1 on any miss.

* tank sides in antiphase on a 0.7 V common mode, 3.2 GHz
vtp tp 0 sin(0.7 0.6 3.2e9)
vtn tn 0 sin(0.7 0.5 3.2e9 0 0 180)
rtp tp 0 1k
rtn tn 0 1k

* output with a set duty cycle; the crossing is mid-edge, so the high time is pw + tr
vout_p out_p 0 pulse(-0.3 0.3 0 10p 10p 115p 312.5p)
vout_n out_n 0 0
rout_p out_p 0 1k
rout_n out_n 0 1k

.control
let misses = 0
let balance_from = 1n
let balance_to   = 4.5n

* ---------------------------------------------------------------------------------------------
* tp larger, 40 % duty
* ---------------------------------------------------------------------------------------------
tran 1p 6n
source benches/dco_balance.ctl
let ratio_error = abs(balance_ratio - 1.2)
let duty_error  = abs(balance_duty_pct - 40)
if balance_ok = 1 and ratio_error < 0.01 and duty_error < 0.2
  echo "pass: ratio $&balance_ratio (1.2), duty $&balance_duty_pct % (40)"
else
  echo "miss: ratio $&balance_ratio (1.2), duty $&balance_duty_pct % (40), ok $&balance_ok"
  let misses = misses + 1
end
destroy all

* ---------------------------------------------------------------------------------------------
* tn larger, 60 % duty
* ---------------------------------------------------------------------------------------------
alter @vtp[sin] = [ 0.7 0.5 3.2e9 ]
alter @vtn[sin] = [ 0.7 0.6 3.2e9 0 0 180 ]
alter @vout_p[pulse] = [ -0.3 0.3 0 10p 10p 177.5p 312.5p ]
tran 1p 6n
source benches/dco_balance.ctl
let ratio_error = abs(balance_ratio - 0.5/0.6)
let duty_error  = abs(balance_duty_pct - 60)
if balance_ok = 1 and ratio_error < 0.01 and duty_error < 0.2
  echo "pass: ratio $&balance_ratio (0.833), duty $&balance_duty_pct % (60)"
else
  echo "miss: ratio $&balance_ratio (0.833), duty $&balance_duty_pct % (60), ok $&balance_ok"
  let misses = misses + 1
end
destroy all

* ---------------------------------------------------------------------------------------------
* output stuck low: must fail
* ---------------------------------------------------------------------------------------------
alter @vout_p[pulse] = [ -0.3 -0.3 0 10p 10p 177.5p 312.5p ]
tran 1p 6n
source benches/dco_balance.ctl
if balance_ok = 0
  echo "pass: stuck output refused"
else
  echo "miss: stuck output gave duty $&balance_duty_pct %"
  let misses = misses + 1
end
destroy all

* ---------------------------------------------------------------------------------------------
* tn flat: must fail
* ---------------------------------------------------------------------------------------------
alter @vout_p[pulse] = [ -0.3 0.3 0 10p 10p 115p 312.5p ]
alter @vtn[sin] = [ 0.7 0 3.2e9 0 0 180 ]
tran 1p 6n
source benches/dco_balance.ctl
if balance_ok = 0
  echo "pass: flat tn refused"
else
  echo "miss: flat tn gave ratio $&balance_ratio"
  let misses = misses + 1
end

if misses > 0
  echo "dco-balance: $&misses misses"
  quit 1
end
echo "dco-balance: all cases pass"
quit 0
.endc
.end
