Behavioural loop: Verilated control, behavioural DCO and dividers, flip-flop detector
* ==============================================================================================
* loop_behavioural.sp                     Behavioural loop closed through the Verilated logic
* ==============================================================================================

.include blocks/behavioural/dco_beh.spice
.include blocks/behavioural/ilfd_beh.spice
.include blocks/behavioural/div_beh.spice
.include rtl/tubil_logic.spice

* ---------------------------------------------------------------------------------------------
* Start
* ---------------------------------------------------------------------------------------------
* The DCO settles at band 34, fine 79.73; fine 83 starts it 490 kHz (153 ppm) fast. The
* reference delay sets where in the ILFD's cycle the divider is released, and so the first
* phase error: 0.8 ns puts the divider's first edge 192 ps before the reference's.
.param preset_band      = 34
.param preset_fine      = 83
.param preset_ilfd      = 8
.param reference_period = 10n
.param reference_delay  = 0.8n
.csparam reference_period = {reference_period}

* ---------------------------------------------------------------------------------------------
* Supply, reference and reset
* ---------------------------------------------------------------------------------------------
vsupply vdd 0 {vdd}

vreference reference_source 0 pulse(0 {vdd} {reference_delay} 50p 50p
+ {reference_period/2-50p} {reference_period})
rreference reference_source ref 50
creference ref 0 20f

vreset reset_source 0 pwl(0 0 20n 0 20.1n {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 5f

* unused by the behavioural blocks
vbias_n vbn 0 0.6
vbias_p vbp 0 {vdd-0.7}

* ---------------------------------------------------------------------------------------------
* Loop
* ---------------------------------------------------------------------------------------------
xdco vdd 0 tp tn vbp en_dco b5 b4 b3 b2 b1 b0 d6 d5 d4 d3 d2 d1 d0 dco_beh
xilfd vdd 0 tp ilfd_p ilfd_n vdd vbn t3 t2 t1 t0 ilfd_beh
xdiv vdd 0 ilfd_p ilfd_n div_rst_n div divb div_beh

* Detector: a flip-flop takes div on the reference's rising edge and settles in 1.5 ns.
.model detector_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model detector_flop d_dff(clk_delay=1.5n set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p)
.model detector_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p)
adetector_in [ref div] [ref_d div_d] detector_input
adetector div_d ref_d null null early_d early_n_d detector_flop
adetector_out [early_d] [early] detector_output
cearly early 0 5f

* slip and the divider's state are not read by this loop
xlogic vdd 0 ref rst_n early 0 div 0 0 0
+ b5 b4 b3 b2 b1 b0 d6 d5 d4 d3 d2 d1 d0 t3 t2 t1 t0
+ div_rst_n en_bias en_dco en_slip en_checker lock gear tubil_logic
+ preset_band={preset_band} preset_fine={preset_fine} preset_ilfd={preset_ilfd}

* ---------------------------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------------------------
.control
save v(vdd) v(ref) v(tp) v(tn) v(div) v(div_rst_n) v(lock) v(early)
+ v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* 2 ps steps: the bridges read an analog crossing at the next time point, so the step is the
* detector's timing error.
tran 2p 3u 0 2p

let half = v(vdd)[0]/2
let t_end = time[length(time)-1]

* initial phase error: first divider edge after release against the nearest reference edge
meas tran t_release when v(div_rst_n)=$&half rise=1
meas tran t_divider when v(div)=$&half rise=1 from=$&t_release
let t_search = t_divider - 5n
meas tran t_reference when v(ref)=$&half rise=1 from=$&t_search
let phase_error = (t_divider - t_reference)*1e12
echo "divider minus reference at the first edge, ps: $&phase_error"
let initial_phase_error = abs(phase_error)
echo "initial_phase_error_ps = $&initial_phase_error"

* lock
meas tran t_lock when v(lock)=$&half rise=1
let lock_time = t_lock*1e6
echo "lock_us = $&lock_time"

* frequency over the last 1 us from the DCO's rising zero crossings
let t_window = t_end - 1u
let differential = v(tp) - v(tn)
meas tran t_first when differential=0 rise=1 from=$&t_window
meas tran t_last when differential=0 rise=last from=$&t_window
let target = 32/reference_period
let cycles = floor((t_last - t_first)*target + 0.5)
let frequency = cycles/(t_last - t_first)
let frequency_error = abs(frequency/target - 1)*1e6
echo "DCO frequency over the last 1 us, Hz: $&frequency"
echo "freq_err_ppm = $&frequency_error"
.endc

.end
