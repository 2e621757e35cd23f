* ==============================================================================================
* slip_comp.spice                              Clocked comparator with decision feedback
* ==============================================================================================

.subckt slip_comp vdd vss en clk ip in out

* enable buffer
xen1 enable_bar en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum logic
xen2 enable_bar en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ twice n for balance
xen3 enable enable_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xen4 enable enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for balance

* clock buffer, gated
* Hold the core in reset while disabled, so that it neither switches nor decides.
xck1 clock_bar clk clock_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice width
xcke clock_foot enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ stacked, twice width
xck2 clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ as the inverter it replaces
xckf clock_bar enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ clock low when disabled
xck3 clock clock_bar vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        $ drives tail and resets
xck4 clock clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62      $ twice n for balance

* StrongARM core
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ 1 um keeps kickback small
xip1 stage_p ip tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=0.6525 as=0.6525 pd=7.11 ps=7.11                 $ small kickback
xin1 stage_n in tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=0.6525 as=0.6525 pd=7.11 ps=7.11                 $ small kickback
xln1 latch_a latch_b stage_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ fast regeneration
xln2 latch_b latch_a stage_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ fast regeneration
xlp1 latch_a latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ fast regeneration
xlp2 latch_b latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ fast regeneration
xra latch_a clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ reset in under 1 ns
xrb latch_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ reset in under 1 ns
xrp stage_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ clears memory of last decision
xrn stage_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ clears memory of last decision

* decision gates
* Buffer the latch nodes before the set-reset latch. A NAND input loads them by an amount that
* depends on the held state, which added about 12 mV of hysteresis that no resistor ratio set.
* Here the second input is the enable or a tie, constant while the core decides, so each latch
* node sees the same fixed load as before. The disabled core forces reset high, so the latch
* rests at out low and wakes in that state.
xia1 set latch_a set_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ latch node load as before
xiat set_foot vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ tied on, matches reset's gate
xia2 set latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ twice n for balance
xiad set vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ tied off, matches reset's gate
xib1 reset latch_b reset_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch node load as before
xibe reset_foot enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum logic
xib2 reset latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ twice n for balance
xibf reset enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ reset high when disabled

* set-reset latch, holds out between decisions
xsa1 set_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94          $ stacked, twice width
xsa2 held held_bar set_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94      $ stacked, twice width
xsa3 held reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ minimum logic
xsa4 held held_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum logic
xsb1 reset_stack set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94          $ stacked, twice width
xsb2 held_bar held reset_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ stacked, twice width
xsb3 held_bar set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ minimum logic
xsb4 held_bar held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum logic

* steering drivers, equal loads on held and held_bar
* Pull both steering nodes high while disabled. The idle XOR leaves the filter at vdd, so neither
* feedback resistor then carries current.
xdp1 steer_n held steer_n_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ stacked, twice width
xdpe steer_n_foot enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ stacked, twice width
xdp2 steer_n held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ as the inverter it replaces
xdpf steer_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ high when disabled
xdn1 steer_p held_bar steer_p_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice width
xdne steer_p_foot enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ stacked, twice width
xdn2 steer_p held_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ as the inverter it replaces
xdnf steer_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ high when disabled

* output driver, with a dummy on steer_p
xou1 out steer_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ drives the logic input
xou2 out steer_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94            $ twice n for balance
xdu1 dummy steer_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ matches out driver load
xdu2 dummy steer_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94          $ matches out driver load

* hysteresis feedback
* Feed the held decision back into the inputs through 778 kOhm. The source behind each input is
* the XOR load and the filter arm (2.7 kOhm of the same resistor), so the trip point moves by
* +-vdd*2.7k/778k (6.25 mV at 1.8 V) from the last decision and tracks no device parameter.
xfbp steer_p ip vss sky130_fd_pr__res_high_po w=0.35 l=779.8                                                          $ 778 kOhm, 12.5 mV hysteresis
xfbn steer_n in vss sky130_fd_pr__res_high_po w=0.35 l=779.8                                                          $ 778 kOhm, 12.5 mV hysteresis

* wire loads
cw_enable_bar   enable_bar   vss 2f $ wire load estimate
cw_enable       enable       vss 2f $ wire load estimate
cw_clock_foot   clock_foot   vss 2f $ wire load estimate
cw_clock_bar    clock_bar    vss 2f $ wire load estimate
cw_clock        clock        vss 2f $ wire load estimate
cw_tail         tail         vss 2f $ wire load estimate
cw_stage_p      stage_p      vss 2f $ wire load estimate
cw_stage_n      stage_n      vss 2f $ wire load estimate
cw_latch_a      latch_a      vss 2f $ wire load estimate
cw_latch_b      latch_b      vss 2f $ wire load estimate
cw_set          set          vss 2f $ wire load estimate
cw_reset        reset        vss 2f $ wire load estimate
cw_held         held         vss 2f $ wire load estimate
cw_held_bar     held_bar     vss 2f $ wire load estimate
cw_set_stack    set_stack    vss 2f $ wire load estimate
cw_reset_stack  reset_stack  vss 2f $ wire load estimate
cw_set_foot     set_foot     vss 2f $ wire load estimate
cw_reset_foot   reset_foot   vss 2f $ wire load estimate
cw_steer_p      steer_p      vss 2f $ wire load estimate
cw_steer_n      steer_n      vss 2f $ wire load estimate
cw_steer_p_foot steer_p_foot vss 2f $ wire load estimate
cw_steer_n_foot steer_n_foot vss 2f $ wire load estimate
cw_dummy        dummy        vss 2f $ wire load estimate

.ends slip_comp
