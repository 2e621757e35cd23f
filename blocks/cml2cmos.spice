* ==============================================================================================
* cml2cmos.spice                         CML to CMOS clock converter, 800 MHz
* ==============================================================================================

.subckt cml2cmos vdd vss ip in out

* ---------------------------------------------------------------------------------------------
* Self-biased input inverters
* ---------------------------------------------------------------------------------------------
* AC coupling lets each input inverter sit at its own trip point, which sets the duty cycle
* near 50 % whatever the CML common mode. Keep these inverters low-threshold: slow and cold at
* 1.71 V the standard devices' thresholds add up to nearly the supply, the trip-point current
* falls to a few uA, and the second stage's keepers then hold it still.
xc_in_p       ip       input_p  sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                    $ 53 fF, ten times the inverter gate
xc_in_n       in       input_n  sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                    $ 53 fF, ten times the inverter gate

xm_input_p_n  first_p  input_p  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ lvt: gain at the trip point slow and cold
xm_input_p_p  first_p  input_p  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ lvt at its least length, mid-rail trip
xr_feedback_p first_p  input_p  vss sky130_fd_pr__res_high_po_0p35 l=107                                              $ 100 kohm, corner 0.2 GHz with Miller
xm_input_n_n  first_n  input_n  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ lvt: gain at the trip point slow and cold
xm_input_n_p  first_n  input_n  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ lvt at its least length, mid-rail trip
xr_feedback_n first_n  input_n  vss sky130_fd_pr__res_high_po_0p35 l=107                                              $ 100 kohm, corner 0.2 GHz with Miller

* ---------------------------------------------------------------------------------------------
* Second stage with cross-coupled keepers
* ---------------------------------------------------------------------------------------------
xm_second_p_n second_p first_p  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ rail-to-rail from the first stage
xm_second_p_p second_p first_p  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ twice n for balance
xm_second_n_n second_n first_n  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ rail-to-rail from the first stage
xm_second_n_p second_n first_n  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ twice n for balance

* keepers align the two edges without overriding the second stage
xm_keep_p_n   second_p second_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fifth of the second stage
xm_keep_p_p   second_p second_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a fifth of the second stage
xm_keep_n_n   second_n second_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fifth of the second stage
xm_keep_n_p   second_n second_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a fifth of the second stage

* ---------------------------------------------------------------------------------------------
* Output driver
* ---------------------------------------------------------------------------------------------
xm_out_n      out      second_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ sharp edges into a TSPC clock input
xm_out_p      out      second_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ twice n for balance
xm_dummy_n    dummy    second_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ loads second_p as out loads second_n
xm_dummy_p    dummy    second_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ loads second_p as out loads second_n

cw_input_p    input_p  vss 2f $ wire load estimate
cw_input_n    input_n  vss 2f $ wire load estimate
cw_first_p    first_p  vss 2f $ wire load estimate
cw_first_n    first_n  vss 2f $ wire load estimate
cw_second_p   second_p vss 2f $ wire load estimate
cw_second_n   second_n vss 2f $ wire load estimate
cw_dummy      dummy    vss 2f $ wire load estimate
.ends cml2cmos
