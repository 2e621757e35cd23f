* ==============================================================================================
* slip_xor.spice                               CML Gilbert XOR of divider and ILFD
* ==============================================================================================

.subckt slip_xor vdd vss en ap an bp bn op on vbn

* enable buffer
xen1 enable_bar en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum logic
xen2 enable_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ twice n for balance
xen3 enable enable_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xen4 enable enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balance

* ILFD coupling and bias
* Couple b through MIM caps because the ILFD tank sits at vdd, far above the lower pair's range.
xcbp bp lower_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                                    $ 50 fF, five times the gate load
xcbn bn lower_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                                    $ 50 fF, five times the gate load
xrbt vdd lower_bias vss sky130_fd_pr__res_high_po w=0.35 l=54.2                                             $ 55 kOhm, top of 1.25 V divider
xrbb lower_bias bias_foot vss sky130_fd_pr__res_high_po w=0.35 l=124.5                                      $ 125 kOhm, bottom of 1.25 V divider
xrbs bias_foot enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ about 0.8 kOhm on, 3 mV on the bias
xcbd lower_bias vss sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85                                                $ 100 fF, quiet bias node
xrgp lower_bias lower_p vss sky130_fd_pr__res_high_po w=0.35 l=39.2                                         $ 40 kOhm, far above gate reactance
xrgn lower_bias lower_n vss sky130_fd_pr__res_high_po w=0.35 l=39.2                                         $ 40 kOhm, far above gate reactance

* tail gate switch
xtgs vbn enable tail_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ passes vbn, no dc current
xtgo tail_gate enable_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail off when disabled
xtgc tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85                                               $ 100 fF, holds off tail kickback

* tail
xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=5.075 as=5.075 pd=37.03 ps=37.03    $ six units, 0.6 mA

* lower pair, ILFD
xlp branch_p lower_p tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ switches on 0.3 V peak
xln branch_n lower_n tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ switches on 0.3 V peak

* upper quad, divider
xup1 on ap branch_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87      $ low vgs keeps lower pair saturated
xup2 op an branch_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87      $ low vgs keeps lower pair saturated
xun1 op ap branch_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87      $ low vgs keeps lower pair saturated
xun2 on an branch_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87      $ low vgs keeps lower pair saturated

* loads
xrlp vdd op vss sky130_fd_pr__res_high_po w=1.41 l=1.83                                                     $ 700 Ohm, 0.42 V full product
xrln vdd on vss sky130_fd_pr__res_high_po w=1.41 l=1.83                                                     $ 700 Ohm, 0.42 V full product

* wire loads
cw_enable_bar enable_bar vss 2f $ wire load estimate
cw_enable     enable     vss 2f $ wire load estimate
cw_bias_foot  bias_foot  vss 2f $ wire load estimate
cw_tail_gate  tail_gate  vss 2f $ wire load estimate
cw_lower_p    lower_p    vss 2f $ wire load estimate
cw_lower_n    lower_n    vss 2f $ wire load estimate
cw_lower_bias lower_bias vss 2f $ wire load estimate
cw_tail       tail       vss 2f $ wire load estimate
cw_branch_p   branch_p   vss 2f $ wire load estimate
cw_branch_n   branch_n   vss 2f $ wire load estimate
cw_op         op         vss 2f $ wire load estimate
cw_on         on         vss 2f $ wire load estimate

.ends slip_xor
