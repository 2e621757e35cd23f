bbpd testbench: offset, decision time and power
* ==============================================================================================
* bbpd.sp                                      Phase detector offset and decision testbench
* ==============================================================================================
* dt is the time by which the div edge leads the reference edge, both taken at the sources' 50 %
* points; early = 1 is expected for dt above the offset. A trial is two reference edges: the first
* sets the opposite decision (div leading by preset_lead), the second is the test with dt. The
* decision time is read 1 ps either side of the flip point, where the latch is slowest.
* Read each trial's decision at 100 MHz, 0.1 ns before the reference falls, where the logic
* registers it. Near the flip point a late decision comes first and an early one follows slowly,
* so an earlier read moves the flip point and shortens the decision time taken 1 ps from it.

.include blocks/bbpd.spice

.param period=10n dt=0 preset_lead=1000
.param edge=50p
.param reference_edge=2n
.param div_edge_first={reference_edge - preset_lead*1p}
.param div_edge_second={reference_edge + period - dt*1p}
.csparam supply={vdd}

* supply
vsupply vdd_source 0 {vdd}
vsense vdd_source vdd 0

* reference, 50 ps edges through the driver impedance
vref ref_source 0 pwl(0 0 {reference_edge-edge/2} 0 {reference_edge+edge/2} {vdd} {reference_edge+period/2-edge/2} {vdd}
+ {reference_edge+period/2+edge/2} 0 {reference_edge+period-edge/2} 0 {reference_edge+period+edge/2} {vdd})
rref ref_source ref 200

* divided clock and complement from the divider's drivers
vdiv div_source 0 pwl(0 0 {div_edge_first-edge/2} 0 {div_edge_first+edge/2} {vdd} {div_edge_first+period/2-edge/2} {vdd}
+ {div_edge_first+period/2+edge/2} 0 {div_edge_second-edge/2} 0 {div_edge_second+edge/2} {vdd})
vdivb divb_source 0 pwl(0 {vdd} {div_edge_first-edge/2} {vdd} {div_edge_first+edge/2} 0 {div_edge_first+period/2-edge/2} 0
+ {div_edge_first+period/2+edge/2} {vdd} {div_edge_second-edge/2} {vdd} {div_edge_second+edge/2} 0)
rdiv div_source div 200
rdivb divb_source divb 200

xdut vdd 0 ref div divb early bbpd

* logic flip-flop input and wire
cearly early 0 10f

.control
* State lives in variables: each tran makes a new plot and hides earlier vectors.
let level = $&supply/2
set threshold = "$&level"

* end points must give both decisions
alterparam period=10n
alterparam preset_lead=1000
alterparam dt=-200
reset
tran 1p 16.9n 0 2p
let end_value = v(early)[length(time)-1]
set low_end = "$&end_value"
alterparam preset_lead=-1000
alterparam dt=200
reset
tran 1p 16.9n 0 2p
let end_value = v(early)[length(time)-1]
let wrong = ($low_end gt $threshold) | (end_value lt $threshold)
if wrong
  echo "error: decision does not change sign within +-200 ps"
  quit 1
end

* bisection for each preset state
set flip_sum = 0
set flip_difference = 0
set sign = 1
foreach preset 1000 -1000
  set low = -200
  set high = 200
  alterparam preset_lead=$preset
  repeat 15
    let middle = ($low + $high)/2
    set middle_dt = "$&middle"
    alterparam dt=$middle_dt
    reset
    tran 1p 16.9n 0 2p
    let decision = v(early)[length(time)-1]
    echo "bisection: dt $middle_dt ps, early $&decision V"
    if decision gt $threshold
      set high = $middle_dt
    else
      set low = $middle_dt
    end
  end
  let sum = $flip_sum + ($low + $high)/2
  let difference = $flip_difference + $sign*($low + $high)/2
  set flip_sum = "$&sum"
  set flip_difference = "$&difference"
  set sign = -1
end
let offset_value = $flip_sum/2
let hysteresis_value = abs($flip_difference)
set offset = "$&offset_value"
set hysteresis = "$&hysteresis_value"

* decision time 1 ps either side of the flip point
let dt_value = $offset + 1
set dt_rise = "$&dt_value"
let dt_value = $offset - 1
set dt_fall = "$&dt_value"
let level = 0.9*$&supply
set high_level = "$&level"
let level = 0.1*$&supply
set low_level = "$&level"

alterparam preset_lead=-1000
alterparam dt=$dt_rise
reset
tran 1p 16.9n 0 2p
meas tran bbpd_rise_at when v(early)=$high_level rise=last
set rise_at = "$&bbpd_rise_at"

alterparam preset_lead=1000
alterparam dt=$dt_fall
reset
tran 1p 16.9n 0 2p
meas tran bbpd_fall_at when v(early)=$low_level fall=last
let decision_value = (max($rise_at, bbpd_fall_at) - 12n)*1e9
set decision = "$&decision_value"

* power over one 100 MHz cycle with a decision change
alterparam period=10n
alterparam preset_lead=-20
alterparam dt=20
reset
tran 1p 13n 0 5p
meas tran bbpd_supply_current avg i(vsense) from=1.5n to=11.5n
let power = bbpd_supply_current*$&supply*1e3

echo "bbpd.offset_ps = $offset"
echo "bbpd.hysteresis_ps = $hysteresis"
echo "bbpd.decision_ns = $decision"
echo "bbpd.power_mw = $&power"
.endc
.end
