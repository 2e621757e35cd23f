* ==============================================================================================
* dco_dac.spice                           DCO 7-bit R-2R fine-tune DAC
* ==============================================================================================

.subckt dco_dac vdd vss d6 d5 d4 d3 d2 d1 d0 vtune

* bit 6
xm_d6_bar_n        d6_bar       d6           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic load
xm_d6_bar_p        d6_bar       d6           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_d6_leg_n        leg_6        d6_bar       vss          vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ ladder driver, 80 Ohm
xm_d6_leg_p        leg_6        d6_bar       vdd          vdd  sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ ladder driver, 80 Ohm

* bit 5
xm_d5_bar_n        d5_bar       d5           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic load
xm_d5_bar_p        d5_bar       d5           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_d5_leg_n        leg_5        d5_bar       vss          vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ ladder driver, 80 Ohm
xm_d5_leg_p        leg_5        d5_bar       vdd          vdd  sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ ladder driver, 80 Ohm

* bit 4
xm_d4_bar_n        d4_bar       d4           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic load
xm_d4_bar_p        d4_bar       d4           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_d4_leg_n        leg_4        d4_bar       vss          vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ ladder driver, 80 Ohm
xm_d4_leg_p        leg_4        d4_bar       vdd          vdd  sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ ladder driver, 80 Ohm

* bit 3
xm_d3_bar_n        d3_bar       d3           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic load
xm_d3_bar_p        d3_bar       d3           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_d3_leg_n        leg_3        d3_bar       vss          vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ ladder driver, 80 Ohm
xm_d3_leg_p        leg_3        d3_bar       vdd          vdd  sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ ladder driver, 80 Ohm

* bit 2
xm_d2_bar_n        d2_bar       d2           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic load
xm_d2_bar_p        d2_bar       d2           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_d2_leg_n        leg_2        d2_bar       vss          vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ ladder driver, 80 Ohm
xm_d2_leg_p        leg_2        d2_bar       vdd          vdd  sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ ladder driver, 80 Ohm

* bit 1
xm_d1_bar_n        d1_bar       d1           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic load
xm_d1_bar_p        d1_bar       d1           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_d1_leg_n        leg_1        d1_bar       vss          vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ ladder driver, 80 Ohm
xm_d1_leg_p        leg_1        d1_bar       vdd          vdd  sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ ladder driver, 80 Ohm

* bit 0
xm_d0_bar_n        d0_bar       d0           vss          vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic load
xm_d0_bar_p        d0_bar       d0           vdd          vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with the nfet
xm_d0_leg_n        leg_0        d0_bar       vss          vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ ladder driver, 80 Ohm
xm_d0_leg_p        leg_0        d0_bar       vdd          vdd  sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ ladder driver, 80 Ohm

* ladder, unit R of 0.69 um high-resistance poly
xr_leg_6_a         leg_6        leg_middle_6 vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, first half
xr_leg_6_b         leg_middle_6 vtune        vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, second half
xr_leg_5_a         leg_5        leg_middle_5 vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, first half
xr_leg_5_b         leg_middle_5 ladder_5     vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, second half
xr_leg_4_a         leg_4        leg_middle_4 vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, first half
xr_leg_4_b         leg_middle_4 ladder_4     vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, second half
xr_leg_3_a         leg_3        leg_middle_3 vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, first half
xr_leg_3_b         leg_middle_3 ladder_3     vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, second half
xr_leg_2_a         leg_2        leg_middle_2 vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, first half
xr_leg_2_b         leg_middle_2 ladder_2     vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, second half
xr_leg_1_a         leg_1        leg_middle_1 vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, first half
xr_leg_1_b         leg_middle_1 ladder_1     vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, second half
xr_leg_0_a         leg_0        leg_middle_0 vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, first half
xr_leg_0_b         leg_middle_0 ladder_0     vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R, second half
* Lengthen each series R by half a driver's on resistance to keep the binary ratio.
xr_series_5        ladder_5     vtune        vss sky130_fd_pr__res_high_po w=0.69 l=11.75 $ R
xr_series_4        ladder_4     ladder_5     vss sky130_fd_pr__res_high_po w=0.69 l=11.75 $ R
xr_series_3        ladder_3     ladder_4     vss sky130_fd_pr__res_high_po w=0.69 l=11.75 $ R
xr_series_2        ladder_2     ladder_3     vss sky130_fd_pr__res_high_po w=0.69 l=11.75 $ R
xr_series_1        ladder_1     ladder_2     vss sky130_fd_pr__res_high_po w=0.69 l=11.75 $ R
xr_series_0        ladder_0     ladder_1     vss sky130_fd_pr__res_high_po w=0.69 l=11.75 $ R
xr_end_a           end_0        end_middle   vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R termination, first half
xr_end_b           end_middle   ladder_0     vss sky130_fd_pr__res_high_po w=0.69 l=11.62 $ 2R termination, second half
xm_end             end_0        vdd          vss          vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches a driver's on resistance

* output shunt
* Scale the ladder to about 0.28 vdd, the span over which the varactors tune linearly.
xr_shunt           vtune        vss          vss sky130_fd_pr__res_high_po w=0.69 l=3.84 $ 0.39 R

* wire load estimate
cw_d6_bar          d6_bar       vss 2f   $ wire load estimate
cw_leg_6           leg_6        vss 2f   $ wire load estimate
cw_leg_middle_6    leg_middle_6 vss 2f   $ wire load estimate
cw_d5_bar          d5_bar       vss 2f   $ wire load estimate
cw_leg_5           leg_5        vss 2f   $ wire load estimate
cw_leg_middle_5    leg_middle_5 vss 2f   $ wire load estimate
cw_d4_bar          d4_bar       vss 2f   $ wire load estimate
cw_leg_4           leg_4        vss 2f   $ wire load estimate
cw_leg_middle_4    leg_middle_4 vss 2f   $ wire load estimate
cw_d3_bar          d3_bar       vss 2f   $ wire load estimate
cw_leg_3           leg_3        vss 2f   $ wire load estimate
cw_leg_middle_3    leg_middle_3 vss 2f   $ wire load estimate
cw_d2_bar          d2_bar       vss 2f   $ wire load estimate
cw_leg_2           leg_2        vss 2f   $ wire load estimate
cw_leg_middle_2    leg_middle_2 vss 2f   $ wire load estimate
cw_d1_bar          d1_bar       vss 2f   $ wire load estimate
cw_leg_1           leg_1        vss 2f   $ wire load estimate
cw_leg_middle_1    leg_middle_1 vss 2f   $ wire load estimate
cw_d0_bar          d0_bar       vss 2f   $ wire load estimate
cw_leg_0           leg_0        vss 2f   $ wire load estimate
cw_leg_middle_0    leg_middle_0 vss 2f   $ wire load estimate
cw_ladder_5        ladder_5     vss 2f   $ wire load estimate
cw_ladder_4        ladder_4     vss 2f   $ wire load estimate
cw_ladder_3        ladder_3     vss 2f   $ wire load estimate
cw_ladder_2        ladder_2     vss 2f   $ wire load estimate
cw_ladder_1        ladder_1     vss 2f   $ wire load estimate
cw_ladder_0        ladder_0     vss 2f   $ wire load estimate
cw_end_0           end_0        vss 2f   $ wire load estimate
cw_end_middle      end_middle   vss 2f   $ wire load estimate
cw_vtune           vtune        vss 2f   $ wire load estimate
.ends dco_dac
