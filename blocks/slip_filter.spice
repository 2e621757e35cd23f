* ==============================================================================================
* slip_filter.spice                            Differential RC low-pass of the XOR product
* ==============================================================================================

.subckt slip_filter vdd vss ip in op on

* series arms
* The corner counts the XOR's 700 Ohm loads in series with each arm: 2.7 kOhm a side. The same
* 2.7 kOhm sets slip_comp's hysteresis against its 778 kOhm feedback, so change them together.
xrp ip op vss sky130_fd_pr__res_high_po w=1.41 l=7.47                                       $ 2 kOhm, wide for matching
xrn in on vss sky130_fd_pr__res_high_po w=1.41 l=7.47                                       $ 2 kOhm, wide for matching

* shunt
* Split the shunt between a differential cap and caps to vss, so the comparator's kickback and the
* XOR's 3.2 GHz common-mode ripple are filtered as well as the difference.
xcd op on sky130_fd_pr__cap_mim_m3_1 w=11.47 l=11.47                                         $ 270 fF across
xcp op vss sky130_fd_pr__cap_mim_m3_1 w=16.27 l=16.27                                        $ 540 fF, 1.08 pF a side with xcd
xcn on vss sky130_fd_pr__cap_mim_m3_1 w=16.27 l=16.27                                        $ 540 fF, 1.08 pF a side with xcd

* wire loads
cw_op op vss 2f $ wire load estimate
cw_on on vss 2f $ wire load estimate

.ends slip_filter
