* ==============================================================================================
* ilfd.spice                             Tail-injected LC divide-by-2, 4-bit trim
* ==============================================================================================

.subckt ilfd vdd vss inj dummy op on ct vbn t3 t2 t1 t0

* ---------------------------------------------------------------------------------------------
* Negative resistance
* ---------------------------------------------------------------------------------------------
xm_pair_p     op        on        tail      vss  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9          $ starts at ss, all switches on
xm_pair_n     on        op        tail      vss  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9          $ starts at ss, all switches on

* Injection at the DCO's swing lifts the mean tail current by about 40 %, so the tail has
* 14 units and draws 2.0 mA when locked at tt.
xm_tail       tail      gate_tail vss       vss  sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64           $ 14 units of vbn

* ---------------------------------------------------------------------------------------------
* Injection
* ---------------------------------------------------------------------------------------------
xc_inj        inj       gate_tail sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6                                                             $ 0.23 pF, half of tp on the tail gate
xr_bias       vbn       gate_tail vss       sky130_fd_pr__res_high_po_0p35 l=10                                                        $ 11 kohm, far above 0.1 kohm at 3.2 GHz

* Load tn as the injection loads tp (0.12 pF), or the tank sides differ by 5 %. The dummy's drain
* sits at vss, so it draws no current and its whole channel loads the gate; 12 units of it match
* the 14 saturated tail units within 0.6 % at tt, ss and ff over the DCO's swing.
xc_dummy      dummy     gate_dummy sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6                                                            $ as xc_inj
xr_dummy      vbn       gate_dummy vss      sky130_fd_pr__res_high_po_0p35 l=10                                                        $ as xr_bias, same gate bias and loss
xm_dummy      vss       gate_dummy vss      vss  sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06            $ 12 tail units, matched gate charge

* ---------------------------------------------------------------------------------------------
* Fixed tank capacitance
* ---------------------------------------------------------------------------------------------
* Use inversion MOS capacitors, not MIM, for the fixed part: the MIM corner spread (+-13 %)
* would move the whole trim range, while gate capacitance moves about 1 %. Drawn as two rows
* of 25 fingers, each gate contacted at both ends, under the side's MIMs. The extracted wiring
* adds about 0.2 pF a side, so the capacitor is that much smaller than the schematic alone
* would need.
xm_cap_p      vss       op        vss       vss  sky130_fd_pr__nfet_01v8 w=922.5 l=0.5 nf=50 ad=133.763 as=139.113 pd=937 ps=974.48     $ 3.78 pF, top code at 3.37 GHz extracted, tt
xm_cap_n      vss       on        vss       vss  sky130_fd_pr__nfet_01v8 w=922.5 l=0.5 nf=50 ad=133.763 as=139.113 pd=937 ps=974.48     $ 3.78 pF, top code at 3.37 GHz extracted, tt

* ---------------------------------------------------------------------------------------------
* Trim bank
* ---------------------------------------------------------------------------------------------
* The switch is on for a 0 bit, so a higher code gives a higher frequency. Its floating
* ends are biased through resistors from the buffered bit: 0 V when on, vdd when off.
*
* Effective bit weights are 1 : 2.04 : 4.15 : 8.41 at tt, set by plate size. One large plate
* spreads less over corners than repeated small ones (edge term), which widens the range
* at ff, and the excess over binary keeps the top step at ss under 1 %. The extracted trim nodes
* carry 23 to 93 fF of wiring, which narrows the range by about 4 % and cuts the small bits'
* weights most, so the plates' sides are 2.2 (bit 3) to 4.2 % (bit 0) larger than the schematic
* alone would need.

* bit 3
xm_buf_n3     gate_3    t3        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, static input
xm_buf_p3     gate_3    t3        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ twice n for balance
xm_inv_n3     bias_3    gate_3    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, drives two resistors
xm_inv_p3     bias_3    gate_3    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ twice n for balance
xc_trim_p3    op        trim_p3   sky130_fd_pr__cap_mim_m3_1 w=18.38 l=18.38                                                           $ 0.69 pF, weight 8.41
xc_trim_n3    on        trim_n3   sky130_fd_pr__cap_mim_m3_1 w=18.38 l=18.38                                                           $ 0.69 pF, weight 8.41
xm_switch3    trim_p3   gate_3    trim_n3   vss  sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22   $ branch Q about 40 at tt
xr_trim_p3    bias_3    trim_p3   vss       sky130_fd_pr__res_high_po_0p35 l=21                                                        $ 22 kohm, light load on the off node
xr_trim_n3    bias_3    trim_n3   vss       sky130_fd_pr__res_high_po_0p35 l=21                                                        $ 22 kohm, light load on the off node

* bit 2
xm_buf_n2     gate_2    t2        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, static input
xm_buf_p2     gate_2    t2        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ twice n for balance
xm_inv_n2     bias_2    gate_2    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, drives two resistors
xm_inv_p2     bias_2    gate_2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ twice n for balance
xc_trim_p2    op        trim_p2   sky130_fd_pr__cap_mim_m3_1 w=12.915 l=12.915                                                         $ 0.34 pF, weight 4.15
xc_trim_n2    on        trim_n2   sky130_fd_pr__cap_mim_m3_1 w=12.915 l=12.915                                                         $ 0.34 pF, weight 4.15
xm_switch2    trim_p2   gate_2    trim_n2   vss  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9          $ branch Q about 40 at tt
xr_trim_p2    bias_2    trim_p2   vss       sky130_fd_pr__res_high_po_0p35 l=21                                                        $ 22 kohm, light load on the off node
xr_trim_n2    bias_2    trim_n2   vss       sky130_fd_pr__res_high_po_0p35 l=21                                                        $ 22 kohm, light load on the off node

* bit 1
xm_buf_n1     gate_1    t1        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, static input
xm_buf_p1     gate_1    t1        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ twice n for balance
xm_inv_n1     bias_1    gate_1    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, drives two resistors
xm_inv_p1     bias_1    gate_1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ twice n for balance
xc_trim_p1    op        trim_p1   sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17                                                             $ 0.18 pF, weight 2.04
xc_trim_n1    on        trim_n1   sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17                                                             $ 0.18 pF, weight 2.04
xm_switch1    trim_p1   gate_1    trim_n1   vss  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74        $ branch Q about 40 at tt
xr_trim_p1    bias_1    trim_p1   vss       sky130_fd_pr__res_high_po_0p35 l=21                                                        $ 22 kohm, light load on the off node
xr_trim_n1    bias_1    trim_n1   vss       sky130_fd_pr__res_high_po_0p35 l=21                                                        $ 22 kohm, light load on the off node

* bit 0
xm_buf_n0     gate_0    t0        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, static input
xm_buf_p0     gate_0    t0        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ twice n for balance
xm_inv_n0     bias_0    gate_0    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, drives two resistors
xm_inv_p0     bias_0    gate_0    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ twice n for balance
xc_trim_p0    op        trim_p0   sky130_fd_pr__cap_mim_m3_1 w=6.485 l=6.485                                                           $ 89 fF, top step 0.99 % at ss
xc_trim_n0    on        trim_n0   sky130_fd_pr__cap_mim_m3_1 w=6.485 l=6.485                                                           $ 89 fF, top step 0.99 % at ss
xm_switch0    trim_p0   gate_0    trim_n0   vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16        $ branch Q about 40 at tt
xr_trim_p0    bias_0    trim_p0   vss       sky130_fd_pr__res_high_po_0p35 l=21                                                        $ 22 kohm, light load on the off node
xr_trim_n0    bias_0    trim_n0   vss       sky130_fd_pr__res_high_po_0p35 l=21                                                        $ 22 kohm, light load on the off node

* ---------------------------------------------------------------------------------------------
* Centre tap
* ---------------------------------------------------------------------------------------------
xm_decap_ct   vss       ct        vss       vss  sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48            $ 1.6 pF, local return of the tail's 3.2 GHz current
.ends ilfd
