* ==============================================================================================
* div_beh.spice                             Behavioural divide-by-16 to a CMOS pair
* ==============================================================================================

* Ports after vdd vss: ip in (ILFD output pair), rst_n (CMOS, low holds the count), div divb
* (CMOS, 100 MHz at a 1.6 GHz input).
*
* Reset loads count 8 with div high; after release div falls on the 8th and rises on the 16th
* rising crossing of ip over in, so the first rising edge of div comes one whole output period
* after release. The outputs switch in 1 ps so that the detector's bridge adds no time-step
* jitter.

.subckt div_beh vdd vss ip in rst_n div divb

* input loads, estimate
cip ip vss 2f
cin in vss 2f
crst rst_n vss 2f

* input comparator and reset
bdifference difference vss v = v(ip,in)
.model div_difference adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model div_cmos adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aclock [difference] [clock_d] div_difference
areset [rst_n] [rst_n_d] div_cmos
.model div_inverter d_inverter(rise_delay=1p fall_delay=1p)
ainvert rst_n_d reset_d div_inverter

* ripple counter: each stage toggles when the one before falls
.model div_toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model div_one d_pullup(load=1f)
.model div_zero d_pulldown(load=1f)
ahigh high_d div_one
alow low_d div_zero
astage0 high_d clock_d low_d reset_d q0_d q0_n_d div_toggle
astage1 high_d q0_n_d low_d reset_d q1_d q1_n_d div_toggle
astage2 high_d q1_n_d low_d reset_d q2_d q2_n_d div_toggle
astage3 high_d q2_n_d reset_d low_d q3_d q3_n_d div_toggle

* outputs
.model div_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=1p t_fall=1p)
aout [q3_d q3_n_d] [div divb] div_output

.ends div_beh
