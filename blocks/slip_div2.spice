* ==============================================================================================
* slip_div2.spice                              Enabled static CML divide-by-2 of the DCO
* ==============================================================================================

.subckt slip_div2 vdd vss en ip in op on vbn

* enable buffer
xen1 enable_bar en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum logic
xen2 enable_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ twice n for balance
xen3 enable enable_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xen4 enable enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balance

* tail gate switch
xtgs vbn enable tail_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ passes vbn, no dc current
xtgo tail_gate enable_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tails off when disabled
xtgc tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85                                                      $ 100 fF, holds off tail kickback

* clock coupling and bias
* The couplers and clock gates load each tank side by 8.7 fF enabled and 6.2 fF disabled (tt, 0.4 V
* a side), so the enable moves the DCO by the difference, 2.5 fF a side.
xccp ip clock_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                                         $ 50 fF, five times the gate load
xccn in clock_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                                         $ 50 fF, five times the gate load
xrbt vdd clock_bias vss sky130_fd_pr__res_high_po w=0.35 l=54.2                                                  $ 55 kOhm, top of 1.25 V divider
xrbb clock_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=124.5                                                 $ 125 kOhm, bottom of 1.25 V divider
xcbd clock_bias vss sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85                                                     $ 100 fF, quiet bias node
xrgp clock_bias clock_p vss sky130_fd_pr__res_high_po w=0.35 l=39.2                                              $ 40 kOhm, far above gate reactance
xrgn clock_bias clock_n vss sky130_fd_pr__res_high_po w=0.35 l=39.2                                              $ 40 kOhm, far above gate reactance

* master latch, tracks while clock_p is high
xmt  master_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74     $ five units, 0.5 mA
xmc1 master_track clock_p master_tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, loads the DCO tank
xmc2 master_hold clock_n master_tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ small, loads the DCO tank
xmd1 master_n slave_n master_track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87   $ steers 0.5 mA on 0.4 V
xmd2 master_p slave_p master_track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87   $ steers 0.5 mA on 0.4 V
xml1 master_n master_p master_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87   $ loop gain above 1
xml2 master_p master_n master_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87   $ loop gain above 1
xmrp vdd master_p vss sky130_fd_pr__res_high_po w=1.41 l=2.26                                                    $ 800 Ohm, 0.4 V swing
xmrn vdd master_n vss sky130_fd_pr__res_high_po w=1.41 l=2.26                                                    $ 800 Ohm, 0.4 V swing

* slave latch, tracks while clock_n is high
xst  slave_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74       $ five units, 0.5 mA
xsc1 slave_track clock_n slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ small, loads the DCO tank
xsc2 slave_hold clock_p slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ small, loads the DCO tank
xsd1 slave_n master_p slave_track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87    $ steers 0.5 mA on 0.4 V
xsd2 slave_p master_n slave_track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87    $ steers 0.5 mA on 0.4 V
xsl1 slave_n slave_p slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87      $ loop gain above 1
xsl2 slave_p slave_n slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87      $ loop gain above 1
xsrp vdd slave_p vss sky130_fd_pr__res_high_po w=1.41 l=2.26                                                     $ 800 Ohm, 0.4 V swing
xsrn vdd slave_n vss sky130_fd_pr__res_high_po w=1.41 l=2.26                                                     $ 800 Ohm, 0.4 V swing

* output buffer
* Delay the output by a CML stage so that a mid-range ILFD lock sits near 180 degrees at the XOR.
* Without it the lock range spanned 174 to 256 degrees at tt, close to quadrature at one edge.
xbt  buffer_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45   $ four units, 0.4 mA
xbp  on slave_p buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ switches 0.4 mA on 0.4 V
xbn  op slave_n buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ switches 0.4 mA on 0.4 V
xbrp vdd op vss sky130_fd_pr__res_high_po w=1.41 l=3.13                                                          $ 1 kOhm, 0.4 V swing
xbrn vdd on vss sky130_fd_pr__res_high_po w=1.41 l=3.13                                                          $ 1 kOhm, 0.4 V swing
xbcp op vss sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77                                                             $ 70 fF, 50 ps of delay with 1 kOhm
xbcn on vss sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77                                                             $ 70 fF, 50 ps of delay with 1 kOhm

* wire loads
cw_enable_bar   enable_bar   vss 2f $ wire load estimate
cw_enable       enable       vss 2f $ wire load estimate
cw_tail_gate    tail_gate    vss 2f $ wire load estimate
cw_clock_p      clock_p      vss 2f $ wire load estimate
cw_clock_n      clock_n      vss 2f $ wire load estimate
cw_clock_bias   clock_bias   vss 2f $ wire load estimate
cw_master_tail  master_tail  vss 2f $ wire load estimate
cw_master_track master_track vss 2f $ wire load estimate
cw_master_hold  master_hold  vss 2f $ wire load estimate
cw_master_p     master_p     vss 2f $ wire load estimate
cw_master_n     master_n     vss 2f $ wire load estimate
cw_slave_tail   slave_tail   vss 2f $ wire load estimate
cw_slave_track  slave_track  vss 2f $ wire load estimate
cw_slave_hold   slave_hold   vss 2f $ wire load estimate
cw_slave_p      slave_p      vss 2f $ wire load estimate
cw_slave_n      slave_n      vss 2f $ wire load estimate
cw_buffer_tail  buffer_tail  vss 2f $ wire load estimate
cw_op           op           vss 2f $ wire load estimate
cw_on           on           vss 2f $ wire load estimate

.ends slip_div2
