* ==============================================================================================
* outbuf.spice                                 CML output buffer from the DCO tank
* ==============================================================================================

.subckt outbuf vdd vss ip in op on vbn

* input coupling
* Couple the tank through MIM caps and re-bias the gates near 1.3 V: the tank's 0.6 to 0.8 V
* common mode leaves the 25-unit tail no headroom.
xcp ip gate_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                                                     $ 290 fF, 10 % loss into the gate
xcn in gate_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                                                     $ 290 fF, 10 % loss into the gate
xrbp common gate_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5                                                         $ 25 kOhm, corner 22 MHz
xrbn common gate_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5                                                         $ 25 kOhm, corner 22 MHz
xrtop vdd common vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.9                                                          $ divider, about 10 uA
xrbottom common vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=10                                                       $ divider, sets 0.72 vdd
xccm common vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                                   $ 200 fF, quiet common mode

* differential pair
xpp on gate_p tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=3.2625 as=3.2625 pd=25.11 ps=25.11                  $ steers 2.5 mA, leaves tail 0.3 V
xpn op gate_n tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=3.2625 as=3.2625 pd=25.11 ps=25.11                  $ steers 2.5 mA, leaves tail 0.3 V
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=125 l=0.5 nf=25 ad=18.85 as=18.85 pd=137.54 ps=137.54                 $ 25 units, 2.5 mA

* loads
xlp vdd op vss sky130_fd_pr__res_high_po w=10 l=4.4                                                                  $ 220 Ohm, 0.55 V per side
xln vdd on vss sky130_fd_pr__res_high_po w=10 l=4.4                                                                  $ 220 Ohm, 0.55 V per side

* wire loads
cw_gate_p gate_p vss 2f $ wire load estimate
cw_gate_n gate_n vss 2f $ wire load estimate
cw_common common vss 2f $ wire load estimate
cw_tail   tail   vss 2f $ wire load estimate

.ends outbuf
