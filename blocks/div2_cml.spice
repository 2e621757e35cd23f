* ==============================================================================================
* div2_cml.spice                         CML static divide-by-2, 1.2 mA
* ==============================================================================================

.subckt div2_cml vdd vss ip in op on vbn

* ---------------------------------------------------------------------------------------------
* Clock input
* ---------------------------------------------------------------------------------------------
* The ILFD tank sits at vdd, too high for a clock pair under two data pairs, so couple the
* clock in through MIM capacitors and bias the gates near 1.1 V.
xc_couple_p       ip         clock_p    sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                         $ 53 fF, 0.6 of the swing on the gates
xc_couple_n       in         clock_n    sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                         $ 53 fF, 0.6 of the swing on the gates
xr_clock_p        clock_bias clock_p    vss sky130_fd_pr__res_high_po_0p35 l=21                                                    $ 22 kohm, corner far below 1.6 GHz
xr_clock_n        clock_bias clock_n    vss sky130_fd_pr__res_high_po_0p35 l=21                                                    $ 22 kohm, corner far below 1.6 GHz
xr_divider_top    vdd        clock_bias vss sky130_fd_pr__res_high_po_0p35 l=75                                                    $ 70 kohm, 10 uA divider
xr_divider_bottom clock_bias vss        vss sky130_fd_pr__res_high_po_0p35 l=117                                                   $ 110 kohm, sets 1.1 V
xm_bias_decap     vss        clock_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16             $ 0.16 pF, quiet bias node

* ---------------------------------------------------------------------------------------------
* Master latch: tracks while clock_p is high
* ---------------------------------------------------------------------------------------------
xm_tail_m         tail_m     vbn        vss     vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32       $ 6 units of vbn
xm_clock_track_m  track_m    clock_p    tail_m  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low vgs keeps the tail saturated
xm_clock_hold_m   hold_m     clock_n    tail_m  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low vgs keeps the tail saturated

* data from the slave, inverted
xm_track_m_p      master_n   on         track_m vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ full switching on 0.44 V
xm_track_m_n      master_p   op         track_m vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ full switching on 0.44 V
xm_hold_m_p       master_n   master_p   hold_m  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ regenerates at 0.6 mA
xm_hold_m_n       master_p   master_n   hold_m  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ regenerates at 0.6 mA
xr_load_m_p       vdd        master_p   vss sky130_fd_pr__res_high_po w=2 l=3.1                                                    $ 0.7 kohm, 0.42 V at 0.6 mA
xr_load_m_n       vdd        master_n   vss sky130_fd_pr__res_high_po w=2 l=3.1                                                    $ 0.7 kohm, 0.42 V at 0.6 mA

* ---------------------------------------------------------------------------------------------
* Slave latch: tracks while clock_n is high
* ---------------------------------------------------------------------------------------------
xm_tail_s         tail_s     vbn        vss     vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32       $ 6 units of vbn
xm_clock_track_s  track_s    clock_n    tail_s  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low vgs keeps the tail saturated
xm_clock_hold_s   hold_s     clock_p    tail_s  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low vgs keeps the tail saturated

xm_track_s_p      on         master_p   track_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ full switching on 0.44 V
xm_track_s_n      op         master_n   track_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ full switching on 0.44 V
xm_hold_s_p       on         op         hold_s  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ regenerates at 0.6 mA
xm_hold_s_n       op         on         hold_s  vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ regenerates at 0.6 mA
xr_load_s_p       vdd        op         vss sky130_fd_pr__res_high_po w=2 l=3.1                                                    $ 0.7 kohm, 0.42 V at 0.6 mA
xr_load_s_n       vdd        on         vss sky130_fd_pr__res_high_po w=2 l=3.1                                                    $ 0.7 kohm, 0.42 V at 0.6 mA

cw_clock_p        clock_p    vss 2f $ wire load estimate
cw_clock_n        clock_n    vss 2f $ wire load estimate
cw_clock_bias     clock_bias vss 2f $ wire load estimate
cw_tail_m         tail_m     vss 2f $ wire load estimate
cw_track_m        track_m    vss 2f $ wire load estimate
cw_hold_m         hold_m     vss 2f $ wire load estimate
cw_master_p       master_p   vss 2f $ wire load estimate
cw_master_n       master_n   vss 2f $ wire load estimate
cw_tail_s         tail_s     vss 2f $ wire load estimate
cw_track_s        track_s    vss 2f $ wire load estimate
cw_hold_s         hold_s     vss 2f $ wire load estimate
.ends div2_cml
