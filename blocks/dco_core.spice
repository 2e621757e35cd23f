* ==============================================================================================
* dco_core.spice                          DCO pair, tail, varactors and enable
* ==============================================================================================

.subckt dco_core vdd vss tp tn ct vbp vtune en

* enable buffer
xm_enable_bar_n    enable_bar   en           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic load
xm_enable_bar_p    enable_bar   en           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_enable_n        enable       enable_bar   vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two small gates
xm_enable_p        enable       enable_bar   vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet

* tail gate switch and filter
* Filter the bias's 1/f noise before the 40:1 tail mirror: unfiltered it gave the DCO a flicker
* FM corner near 23 MHz that the tracking gear cannot follow. The corner is 40 kHz (4 us), which
* the logic's BIAS count of 16 us covers before band search.
xm_pass_n          tail_switched enable       vbp          vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vbp near 0.5 V
xm_pass_p          tail_switched enable_bar   vbp          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch on if vbp rises
xr_filter          tail_switched tail_gate    vss          sky130_fd_pr__res_xhigh_po_0p35 l=88 $ 0.5 Mohm, no DC current
xm_off             tail_gate    enable       vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the tail off when disabled
xc_filter_0        tail_gate    vdd          sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 40 kHz with xr_filter
xc_filter_1        tail_gate    vdd          sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 40 kHz with xr_filter
xc_filter_2        tail_gate    vdd          sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 40 kHz with xr_filter
xc_filter_3        tail_gate    vdd          sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 40 kHz with xr_filter

* tail, 40 bias units
xm_tail            ct           tail_gate    vdd          vdd  sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 40 x 100 uA

* cross-coupled pair
xm_pair_p          tp           tn           vss          vss  sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 $ gm*Rp >= 2.5 at ss
xm_pair_n          tn           tp           vss          vss  sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 $ gm*Rp >= 2.5 at ss

* fine varactors
* Gate on the tank, channel on vtune: capacitance falls as vtune rises. The two thresholds
* overlap so the tuning stays linear over the DAC's 0 to 0.5 V.
xm_var_p           vtune        tp           vtune        vss  sky130_fd_pr__nfet_01v8 w=6.7 l=0.5 nf=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ 2 band steps at ss
xm_var_n           vtune        tn           vtune        vss  sky130_fd_pr__nfet_01v8 w=6.7 l=0.5 nf=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ 2 band steps at ss
xm_var_lvt_p       vtune        tp           vtune        vss  sky130_fd_pr__nfet_01v8_lvt w=6.7 l=0.5 nf=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ 2 band steps at ss
xm_var_lvt_n       vtune        tn           vtune        vss  sky130_fd_pr__nfet_01v8_lvt w=6.7 l=0.5 nf=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ 2 band steps at ss

* fixed tank capacitance
* Gate-at-vdd devices lose capacitance at the top of the swing and gate-on-tank devices at the
* bottom; the mix keeps the frequency nearly independent of amplitude and of corner.
xm_fixed_p         tp           vdd          tp           vss  sky130_fd_pr__nfet_01v8_lvt w=106.3 l=1 nf=22 ad=15.4135 as=16.8147 pd=112.68 ps=122.9236 $ equal margins to both band rows at ff
xm_fixed_n         tn           vdd          tn           vss  sky130_fd_pr__nfet_01v8_lvt w=106.3 l=1 nf=22 ad=15.4135 as=16.8147 pd=112.68 ps=122.9236 $ equal margins to both band rows at ff
xm_fixed_gate_p    vss          tp           vss          vss  sky130_fd_pr__nfet_01v8_lvt w=38.9 l=1 nf=8 ad=5.6405 as=7.0506 pd=41.22 ps=51.525 $ cancels the amplitude dependence
xm_fixed_gate_n    vss          tn           vss          vss  sky130_fd_pr__nfet_01v8_lvt w=38.9 l=1 nf=8 ad=5.6405 as=7.0506 pd=41.22 ps=51.525 $ cancels the amplitude dependence

* wire load estimate
cw_tp              tp           vss 20f  $ wire load estimate
cw_tn              tn           vss 20f  $ wire load estimate
cw_ct              ct           vss 2f   $ wire load estimate
cw_tail_gate       tail_gate    vss 2f   $ wire load estimate
cw_tail_switched   tail_switched vss 2f  $ wire load estimate
cw_enable          enable       vss 2f   $ wire load estimate
cw_enable_bar      enable_bar   vss 2f   $ wire load estimate
.ends dco_core
