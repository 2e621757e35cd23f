* ==============================================================================================
* dco_bank.spice                          DCO 6-bit switched MIM band bank
* ==============================================================================================

.subckt dco_bank vdd vss tp tn b5 b4 b3 b2 b1 b0

* A bit at 1 opens its switch, so a higher code gives a higher frequency. The bias resistors hold
* an open switch's ends at vdd, which keeps it off under the swing, and a closed one's at vss.
* Bit k is 2^k identical unit cells, so the steps keep their ratio at every corner.

* bit 5, 32 units
xm_b5_gate_n       gate_5       b5           vss          vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load; drives the switch gate
xm_b5_gate_p       gate_5       b5           vdd          vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced with the nfet
xm_b5_bias_n       bias_5       gate_5       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the off bias only
xm_b5_bias_p       bias_5       gate_5       vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_b5_switch       left_5       gate_5       right_5      vss  sky130_fd_pr__nfet_01v8 w=89.6 l=0.15 nf=64 ad=12.992 as=13.398 pd=108.16 ps=111.54 $ Q about 20 at ss, two fingers a unit
xc_b5_left_0       left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_0      right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_1       left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_1      right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_2       left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_2      right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_3       left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_3      right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_4       left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_4      right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_5       left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_5      right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_6       left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_6      right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_7       left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_7      right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_8       left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_8      right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_9       left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_9      right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_10      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_10     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_11      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_11     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_12      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_12     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_13      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_13     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_14      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_14     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_15      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_15     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_16      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_16     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_17      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_17     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_18      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_18     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_19      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_19     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_20      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_20     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_21      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_21     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_22      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_22     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_23      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_23     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_24      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_24     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_25      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_25     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_26      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_26     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_27      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_27     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_28      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_28     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_29      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_29     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_30      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_30     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_left_31      left_5       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b5_right_31     right_5      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xr_b5_left         left_5       bias_5       vss sky130_fd_pr__res_high_po w=11.2 l=60 $ off bias, 60 kOhm a unit
xr_b5_right        right_5      bias_5       vss sky130_fd_pr__res_high_po w=11.2 l=60 $ off bias, 60 kOhm a unit
cw_left_5          left_5       vss 64f  $ wire load estimate, 2 fF a unit cell
cw_right_5         right_5      vss 64f  $ wire load estimate, 2 fF a unit cell
cw_gate_5          gate_5       vss 2f   $ wire load estimate
cw_bias_5          bias_5       vss 2f   $ wire load estimate

* bit 4, 16 units
xm_b4_gate_n       gate_4       b4           vss          vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic load; drives the switch gate
xm_b4_gate_p       gate_4       b4           vdd          vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced with the nfet
xm_b4_bias_n       bias_4       gate_4       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the off bias only
xm_b4_bias_p       bias_4       gate_4       vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_b4_switch       left_4       gate_4       right_4      vss  sky130_fd_pr__nfet_01v8 w=44.8 l=0.15 nf=32 ad=6.496 as=6.902 pd=54.08 ps=57.46 $ Q about 20 at ss, two fingers a unit
xc_b4_left_0       left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_0      right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_1       left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_1      right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_2       left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_2      right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_3       left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_3      right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_4       left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_4      right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_5       left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_5      right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_6       left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_6      right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_7       left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_7      right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_8       left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_8      right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_9       left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_9      right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_10      left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_10     right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_11      left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_11     right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_12      left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_12     right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_13      left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_13     right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_14      left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_14     right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_left_15      left_4       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b4_right_15     right_4      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xr_b4_left         left_4       bias_4       vss sky130_fd_pr__res_high_po w=5.6 l=60 $ off bias, 60 kOhm a unit
xr_b4_right        right_4      bias_4       vss sky130_fd_pr__res_high_po w=5.6 l=60 $ off bias, 60 kOhm a unit
cw_left_4          left_4       vss 32f  $ wire load estimate, 2 fF a unit cell
cw_right_4         right_4      vss 32f  $ wire load estimate, 2 fF a unit cell
cw_gate_4          gate_4       vss 2f   $ wire load estimate
cw_bias_4          bias_4       vss 2f   $ wire load estimate

* bit 3, 8 units
xm_b3_gate_n       gate_3       b3           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic load; drives the switch gate
xm_b3_gate_p       gate_3       b3           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_b3_bias_n       bias_3       gate_3       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the off bias only
xm_b3_bias_p       bias_3       gate_3       vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_b3_switch       left_3       gate_3       right_3      vss  sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=16 ad=3.248 as=3.654 pd=27.04 ps=30.42 $ Q about 20 at ss, two fingers a unit
xc_b3_left_0       left_3       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_right_0      right_3      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_left_1       left_3       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_right_1      right_3      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_left_2       left_3       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_right_2      right_3      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_left_3       left_3       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_right_3      right_3      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_left_4       left_3       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_right_4      right_3      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_left_5       left_3       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_right_5      right_3      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_left_6       left_3       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_right_6      right_3      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_left_7       left_3       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b3_right_7      right_3      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xr_b3_left         left_3       bias_3       vss sky130_fd_pr__res_high_po w=2.8 l=60 $ off bias, 60 kOhm a unit
xr_b3_right        right_3      bias_3       vss sky130_fd_pr__res_high_po w=2.8 l=60 $ off bias, 60 kOhm a unit
cw_left_3          left_3       vss 16f  $ wire load estimate, 2 fF a unit cell
cw_right_3         right_3      vss 16f  $ wire load estimate, 2 fF a unit cell
cw_gate_3          gate_3       vss 2f   $ wire load estimate
cw_bias_3          bias_3       vss 2f   $ wire load estimate

* bit 2, 4 units
xm_b2_gate_n       gate_2       b2           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic load; drives the switch gate
xm_b2_gate_p       gate_2       b2           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_b2_bias_n       bias_2       gate_2       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the off bias only
xm_b2_bias_p       bias_2       gate_2       vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_b2_switch       left_2       gate_2       right_2      vss  sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ Q about 20 at ss, two fingers a unit
xc_b2_left_0       left_2       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b2_right_0      right_2      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b2_left_1       left_2       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b2_right_1      right_2      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b2_left_2       left_2       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b2_right_2      right_2      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b2_left_3       left_2       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b2_right_3      right_2      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xr_b2_left         left_2       bias_2       vss sky130_fd_pr__res_high_po w=1.4 l=60 $ off bias, 60 kOhm a unit
xr_b2_right        right_2      bias_2       vss sky130_fd_pr__res_high_po w=1.4 l=60 $ off bias, 60 kOhm a unit
cw_left_2          left_2       vss 8f   $ wire load estimate, 2 fF a unit cell
cw_right_2         right_2      vss 8f   $ wire load estimate, 2 fF a unit cell
cw_gate_2          gate_2       vss 2f   $ wire load estimate
cw_bias_2          bias_2       vss 2f   $ wire load estimate

* bit 1, 2 units
xm_b1_gate_n       gate_1       b1           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic load; drives the switch gate
xm_b1_gate_p       gate_1       b1           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_b1_bias_n       bias_1       gate_1       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the off bias only
xm_b1_bias_p       bias_1       gate_1       vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_b1_switch       left_1       gate_1       right_1      vss  sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14 $ Q about 20 at ss, two fingers a unit
xc_b1_left_0       left_1       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b1_right_0      right_1      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b1_left_1       left_1       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b1_right_1      right_1      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xr_b1_left         left_1       bias_1       vss sky130_fd_pr__res_high_po w=0.7 l=60 $ off bias, 60 kOhm a unit
xr_b1_right        right_1      bias_1       vss sky130_fd_pr__res_high_po w=0.7 l=60 $ off bias, 60 kOhm a unit
cw_left_1          left_1       vss 4f   $ wire load estimate, 2 fF a unit cell
cw_right_1         right_1      vss 4f   $ wire load estimate, 2 fF a unit cell
cw_gate_1          gate_1       vss 2f   $ wire load estimate
cw_bias_1          bias_1       vss 2f   $ wire load estimate

* bit 0, 1 unit
xm_b0_gate_n       gate_0       b0           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic load; drives the switch gate
xm_b0_gate_p       gate_0       b0           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_b0_bias_n       bias_0       gate_0       vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the off bias only
xm_b0_bias_p       bias_0       gate_0       vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_b0_switch       left_0       gate_0       right_0      vss  sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76 $ Q about 20 at ss, two fingers a unit
xc_b0_left_0       left_0       tp           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xc_b0_right_0      right_0      tn           sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ unit, 10 fF
xr_b0_left         left_0       bias_0       vss sky130_fd_pr__res_high_po w=0.35 l=60 $ off bias, 60 kOhm a unit
xr_b0_right        right_0      bias_0       vss sky130_fd_pr__res_high_po w=0.35 l=60 $ off bias, 60 kOhm a unit
cw_left_0          left_0       vss 2f   $ wire load estimate, 2 fF a unit cell
cw_right_0         right_0      vss 2f   $ wire load estimate, 2 fF a unit cell
cw_gate_0          gate_0       vss 2f   $ wire load estimate
cw_bias_0          bias_0       vss 2f   $ wire load estimate

.ends dco_bank
