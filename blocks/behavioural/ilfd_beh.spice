* ==============================================================================================
* ilfd_beh.spice                            Behavioural divide-by-2 stand-in for the ILFD
* ==============================================================================================

* Always locked: it toggles on each rising crossing of the injection about its mean, so the
* trim code t3..t0 has no effect. The outputs swing 0.6 V about vdd/2.
*
* The injection is biased 50 mV below the comparator's threshold: with no swing (DCO off) an
* input sitting on the threshold would toggle on rounding noise at every time point.
*
* The outputs switch in 1 ps. On a ramp that short the next bridge's crossing falls on the
* ramp's own breakpoints, so the divider adds a fixed delay and no time-step jitter.

.subckt ilfd_beh vdd vss inj op on ct vbn t3 t2 t1 t0

* input loads, estimate
ct3 t3 vss 2f
ct2 t2 vss 2f
ct1 t1 vss 2f
ct0 t0 vss 2f
cvbn vbn vss 2f
rct ct vss 100k

* injection, AC coupled to vdd/2 as through the ILFD's MIM capacitor
cinj inj injection 100f
bbias bias vss v = v(vdd,vss)/2 - 0.05
rbias bias injection 20k

* divide by 2
.model ilfd_comparator adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ilfd_toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model ilfd_output dac_bridge(out_low={vdd/2-0.3} out_high={vdd/2+0.3} out_undef={vdd/2}
+ input_load=1f t_rise=1p t_fall=1p)

acompare [injection] [injection_d] ilfd_comparator
ahigh high_d ilfd_one
.model ilfd_one d_pullup(load=1f)
atoggle high_d injection_d null null half_d half_n_d ilfd_toggle
aout [half_d half_n_d] [op on] ilfd_output

.ends ilfd_beh
