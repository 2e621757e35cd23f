* ==============================================================================================
* bias.spice                                   Constant-gm bias reference with start-up
* ==============================================================================================

.subckt bias vdd vss en vbn vbp

* enable buffer
xen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ minimum logic
xen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                     $ twice n for balance
xen3 enable enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ minimum logic
xen4 enable enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                 $ twice n for balance

* beta multiplier core
* The diodes are one unit each at 100 uA, so vbn and vbp are the unit gate voltages by construction.
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58                          $ one NMOS unit, defines vbn
xmn2 vbp vbn source vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45                    $ four units, sets gm ratio 4
xmp3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                           $ one PMOS unit, defines vbp
xmp4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                           $ one PMOS unit, 1:1 mirror
xres source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.8                                                             $ 1.37 kOhm, 100 uA at tt

* start-up
* Hold the starter weak (a few uA) so xsu2 at the running vbn overpowers it and releases xsu3.
xsu1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ weak pull-up, about 3 uA
xsu2 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ releases start-up once running
xsu3 vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ kick current into vbp diode
xsu4 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ holds kick low when disabled

* disable clamps
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ vbn to vss, tails off
xoffp vbp enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ vbp to vdd, mirrors off

* decoupling
* Keep 2 pF on each line so tail kickback from the switching blocks stays off the reference.
xdecn vbn vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                                     $ 2 pF to vss
xdecp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                                     $ 2 pF to vdd

* wire loads
cw_enb    enb    vss 2f $ wire load estimate
cw_enable enable vss 2f $ wire load estimate
cw_source source vss 2f $ wire load estimate
cw_kick   kick   vss 2f $ wire load estimate

.ends bias
