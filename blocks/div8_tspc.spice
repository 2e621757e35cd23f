* ==============================================================================================
* div8_tspc.spice                              TSPC divide-by-8 with Gray count
* ==============================================================================================

.subckt div8_tspc vdd vss clk rst_n div divb state2 state1 state0

* Gray count state2..state0 steps 000 001 011 010 110 111 101 100: one bit per clock, each
* bit from a single flip-flop, so a sample near an edge reads the old or the new count.
* stage0 halves the clock; state0 toggles on its falling edges and state2, state1 form a
* two-bit Johnson counter on its rising edges. Reset (rst_n low) stops the clock and sets 111.
* Pulse rst_n once the clock runs: the flip-flops are dynamic, and a stopped clock can leave
* state0 out of step with the Johnson pair, which breaks the count order.

* input buffers
xibn clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum logic, low power
xibp clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ twice n for balance
xirn reset rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum logic
xirp reset rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ twice n for balance

* clock gate, held low in reset
xcg1 clock_gate_s clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ series pull-up, four times n
xcg2 clock reset clock_gate_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ series pull-up, four times n
xcg3 clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ drives stage0 clock
xcg4 clock reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ holds clock low

* stage0: divide by 2 at the input clock
xstage01 stage0_s1 half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ data pull-up
xstage02 stage0_x clock stage0_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ clocked pull-up
xstage03 stage0_x half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ data pull-down
xstage04 stage0_y clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ precharge
xstage05 stage0_y stage0_x stage0_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate, outruns stage 3
xstage06 stage0_s2 clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ evaluate foot
xstage07 half stage0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ output pull-up
xstage08 half stage0_y stage0_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ weak pull-down, limits glitch
xstage09 stage0_s3 clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ output foot
xstage0r half reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ reset to low

* half-rate clocks
xhbn half_b half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum logic
xhbp half_b half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ twice n for balance
xhen clock_even half_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ drives two flip-flops
xhep clock_even half_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94          $ twice n for balance
xho1 clock_odd_s half vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ series pull-up, four times n
xho2 clock_odd reset clock_odd_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ series pull-up, four times n
xho3 clock_odd half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ drives one flip-flop
xho4 clock_odd reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ holds clock low

* state0 flip-flop: divide by 2 on the odd edges, gray0_n = not state0
xbit01 bit0_s1 gray0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ data pull-up
xbit02 bit0_x clock_odd bit0_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ clocked pull-up
xbit03 bit0_x gray0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ data pull-down
xbit04 bit0_y clock_odd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ precharge
xbit05 bit0_y bit0_x bit0_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ evaluate, outruns stage 3
xbit06 bit0_s2 clock_odd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ evaluate foot
xbit07 gray0_n bit0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ output pull-up
xbit08 gray0_n bit0_y bit0_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ weak pull-down, limits glitch
xbit09 bit0_s3 clock_odd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ output foot
xbit0r gray0_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ reset to low

* state1 flip-flop: state1 takes not state2, gray1_n = not state1
xbit11 bit1_s1 gray2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ data pull-up
xbit12 bit1_x clock_even bit1_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ clocked pull-up
xbit13 bit1_x gray2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ data pull-down
xbit14 bit1_y clock_even vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ precharge
xbit15 bit1_y bit1_x bit1_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ evaluate, outruns stage 3
xbit16 bit1_s2 clock_even vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ evaluate foot
xbit17 gray1_n bit1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ output pull-up
xbit18 gray1_n bit1_y bit1_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ weak pull-down, limits glitch
xbit19 bit1_s3 clock_even vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ output foot
xbit1r gray1_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ reset to low

* state2 flip-flop: state2 takes state1, gray2_n = not state2
xg1n gray1 gray1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum logic
xg1p gray1 gray1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ twice n for balance
xbit21 bit2_s1 gray1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ data pull-up
xbit22 bit2_x clock_even bit2_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ clocked pull-up
xbit23 bit2_x gray1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ data pull-down
xbit24 bit2_y clock_even vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ precharge
xbit25 bit2_y bit2_x bit2_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ evaluate, outruns stage 3
xbit26 bit2_s2 clock_even vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ evaluate foot
xbit27 gray2_n bit2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ output pull-up
xbit28 gray2_n bit2_y bit2_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ weak pull-down, limits glitch
xbit29 bit2_s3 clock_even vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ output foot
xbit2r gray2_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ reset to low

* state outputs
xs0n state0 gray0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ logic input and wire
xs0p state0 gray0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ twice n for balance
xs1n state1 gray1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ logic input and wire
xs1p state1 gray1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ twice n for balance
xs2n state2 gray2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ logic input and wire
xs2p state2 gray2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ twice n for balance

* div path, three inverters
xdan div_a gray2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum logic
xdap div_a gray2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ twice n for balance
xdbn div_b div_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ drives output stage
xdbp div_b div_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                $ twice n for balance
xdcn div div_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                         $ sharp edge into detector
xdcp div div_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                         $ twice n for balance

* divb path, two inverters and a pass gate standing in for the middle inverter's delay
xean divb_b gray2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ drives output stage
xeap divb_b gray2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94             $ twice n for balance
xetn divb_c vdd divb_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ always-on pass gate
xetp divb_c vss divb_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94              $ always-on pass gate
xecn divb divb_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ sharp edge into detector
xecp divb divb_c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                       $ twice n for balance

* wire loads
cw_clock_b      clock_b      vss 2f $ wire load estimate
cw_reset        reset        vss 2f $ wire load estimate
cw_clock_gate_s clock_gate_s vss 2f $ wire load estimate
cw_clock        clock        vss 2f $ wire load estimate
cw_stage0_x     stage0_x     vss 2f $ wire load estimate
cw_stage0_y     stage0_y     vss 2f $ wire load estimate
cw_stage0_s1    stage0_s1    vss 2f $ wire load estimate
cw_stage0_s2    stage0_s2    vss 2f $ wire load estimate
cw_stage0_s3    stage0_s3    vss 2f $ wire load estimate
cw_half         half         vss 2f $ wire load estimate
cw_half_b       half_b       vss 2f $ wire load estimate
cw_clock_even   clock_even   vss 2f $ wire load estimate
cw_clock_odd_s  clock_odd_s  vss 2f $ wire load estimate
cw_clock_odd    clock_odd    vss 2f $ wire load estimate
cw_bit0_x       bit0_x       vss 2f $ wire load estimate
cw_bit0_y       bit0_y       vss 2f $ wire load estimate
cw_bit0_s1      bit0_s1      vss 2f $ wire load estimate
cw_bit0_s2      bit0_s2      vss 2f $ wire load estimate
cw_bit0_s3      bit0_s3      vss 2f $ wire load estimate
cw_gray0_n      gray0_n      vss 2f $ wire load estimate
cw_bit1_x       bit1_x       vss 2f $ wire load estimate
cw_bit1_y       bit1_y       vss 2f $ wire load estimate
cw_bit1_s1      bit1_s1      vss 2f $ wire load estimate
cw_bit1_s2      bit1_s2      vss 2f $ wire load estimate
cw_bit1_s3      bit1_s3      vss 2f $ wire load estimate
cw_gray1_n      gray1_n      vss 2f $ wire load estimate
cw_bit2_x       bit2_x       vss 2f $ wire load estimate
cw_bit2_y       bit2_y       vss 2f $ wire load estimate
cw_bit2_s1      bit2_s1      vss 2f $ wire load estimate
cw_bit2_s2      bit2_s2      vss 2f $ wire load estimate
cw_bit2_s3      bit2_s3      vss 2f $ wire load estimate
cw_gray1        gray1        vss 2f $ wire load estimate
cw_gray2_n      gray2_n      vss 2f $ wire load estimate
cw_div_a        div_a        vss 2f $ wire load estimate
cw_div_b        div_b        vss 2f $ wire load estimate
cw_divb_b       divb_b       vss 2f $ wire load estimate
cw_divb_c       divb_c       vss 2f $ wire load estimate

.ends div8_tspc
