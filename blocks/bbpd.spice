* ==============================================================================================
* bbpd.spice                                   StrongARM bang-bang phase detector
* ==============================================================================================

.subckt bbpd vdd vss clk ip in early

* clock buffer
xck1 clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum logic
xck2 clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ twice n for balance
xck3 clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87                   $ drives tail and precharge
xck4 clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87                     $ sharp rising edge at tail

* data buffers
* Match the clock buffer so the buffer delays cancel in the detector's offset.
xdp1 ip_b ip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum logic
xdp2 ip_b ip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ twice n for balance
xdp3 ip_buffered ip_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87                $ same as clock stage
xdp4 ip_buffered ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87                  $ same as clock stage
xdn1 in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum logic
xdn2 in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ twice n for balance
xdn3 in_buffered in_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87                $ same as clock stage
xdn4 in_buffered in_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87                  $ same as clock stage

* StrongARM latch
* set_n falls when ip_buffered is above in_buffered at the clock's rising edge.
* Use LVT devices in the NMOS latch: near the flip point one input is already off and the other
* side's gate hangs near 0.8 V, where a standard device at slow and cold took 1.9 ns to decide.
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45                     $ fast turn-on, about 2 mA peak
xinp x_set ip_buffered tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87            $ LVT, gm for 1 ps resolution
xinn x_reset in_buffered tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87          $ matches xinp
xlnp set_n reset_n x_set vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87               $ LVT, regenerates from 0.8 V when cold
xlnn reset_n set_n x_reset vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87             $ LVT, regenerates from 0.8 V when cold
xlpp set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87                   $ regenerative pair, PMOS half
xlpn reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87                   $ regenerative pair, PMOS half
xpc1 set_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ precharge in half a period
xpc2 reset_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ precharge in half a period
xpc3 x_set clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ clears input pair memory
xpc4 x_reset clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ clears input pair memory

* latch source switch
* Join the NMOS latch's sources while the clock is high, so that the latch regenerates from both
* sides near the flip point. Without it the decision at ss took 2.5 ns against the 2 ns budget.
xshort x_set clock x_reset vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ 1 um, offset moves under 9 ps

* latch output inverters
* Load set_n and reset_n with plain inverters: a latch gate's input capacitance follows its stored
* state and gave a decision hysteresis of 1.5 ps.
xrs1 set set_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                  $ light equal load on latch
xrs2 set set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                  $ twice n for balance
xrr1 reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ light equal load on latch
xrr2 reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94              $ twice n for balance

* SR latch, NOR pair
* q = NOR(reset, qb), qb = NOR(set, q); both inputs low during precharge hold the decision.
xsq1 q_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94              $ series pair, twice n
xsq2 q qb q_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                   $ series pair, twice n
xsq3 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ NOR pull-down
xsq4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ NOR pull-down
xsb1 qb_stack set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94               $ series pair, twice n
xsb2 qb q qb_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                  $ series pair, twice n
xsb3 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ NOR pull-down
xsb4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ NOR pull-down

* output driver and its balancing dummy
xon early qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                    $ drives logic input and wire
xop early qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                    $ twice n for balance
xdn dummy q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                     $ equal load on q
xdp dummy q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                     $ equal load on q

* wire loads
cw_clock_b     clock_b     vss 2f $ wire load estimate
cw_clock       clock       vss 2f $ wire load estimate
cw_ip_b        ip_b        vss 2f $ wire load estimate
cw_in_b        in_b        vss 2f $ wire load estimate
cw_ip_buffered ip_buffered vss 2f $ wire load estimate
cw_in_buffered in_buffered vss 2f $ wire load estimate
cw_tail        tail        vss 2f $ wire load estimate
cw_x_set       x_set       vss 2f $ wire load estimate
cw_x_reset     x_reset     vss 2f $ wire load estimate
cw_set_n       set_n       vss 2f $ wire load estimate
cw_reset_n     reset_n     vss 2f $ wire load estimate
cw_q           q           vss 2f $ wire load estimate
cw_qb          qb          vss 2f $ wire load estimate
cw_set         set         vss 2f $ wire load estimate
cw_reset       reset       vss 2f $ wire load estimate
cw_q_stack     q_stack     vss 2f $ wire load estimate
cw_qb_stack    qb_stack    vss 2f $ wire load estimate
cw_dummy       dummy       vss 2f $ wire load estimate

.ends bbpd
