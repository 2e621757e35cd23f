bias testbench: start-up, unit currents and supply current
* ==============================================================================================
* bias.sp                                      Bias start-up and unit current testbench
* ==============================================================================================
* Two copies run in one transient: "a" is enabled by a logic edge with the supply up, "b" powers
* up with en tied to its ramping supply. Each line carries the gate load of the whole IP (40 NMOS
* units on vbn, 70 PMOS units on vbp) as real unit devices, one of which is the measured mirror.

.include blocks/bias.spice

* supplies
vdda vdda 0 {vdd}
vsupa vdda vdd_a 0
vloada vdda vdd_loada 0
vddb vddb 0 pwl(0 0 100n 0 300n {vdd})
vsupb vddb vdd_b 0

* enable, logic edge through the driver impedance
ven en_source 0 pwl(0 0 100n 0 100.1n {vdd})
ren en_source en_a 1k
cen en_a 0 5f
renb vdd_b en_b 1k

xa vdd_a 0 en_a vbn_a vbp_a bias
xb vdd_b 0 en_b vbn_b vbp_b bias

* mirror drains held at mid supply
emida mida 0 vdd_a 0 0.5
emidb midb 0 vdd_b 0 0.5

* measured unit mirrors
vmna mida dna 0
xmna dna vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmpa dpa mida 0
xmpa dpa vbp_a vdd_loada vdd_loada sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmnb midb dnb 0
xmnb dnb vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmpb dpb midb 0
xmpb dpb vbp_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* rest of the IP's gate load
* Use fingers for the 39 and 69 extra units: the kit's mult parameter scales only mismatch.
xlna mida vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=195 l=0.5 nf=39 ad=29 as=29 pd=211.6 ps=211.6
xlpa mida vbp_a vdd_loada vdd_loada sky130_fd_pr__pfet_01v8 w=690 l=0.5 nf=69 ad=101.5 as=101.5 pd=720.3 ps=720.3
xlnb midb vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=195 l=0.5 nf=39 ad=29 as=29 pd=211.6 ps=211.6
xlpb midb vbp_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=690 l=0.5 nf=69 ad=101.5 as=101.5 pd=720.3 ps=720.3

.control
tran 0.5n 3u 0 0.5n

* settled values
meas tran bias_n_a avg i(vmna) from=2.8u to=3u
meas tran bias_p_a avg i(vmpa) from=2.8u to=3u
meas tran bias_n_b avg i(vmnb) from=2.8u to=3u
meas tran bias_p_b avg i(vmpb) from=2.8u to=3u
meas tran bias_supply avg i(vsupa) from=2.8u to=3u

* disabled: mirrors and supply before the en edge
meas tran bias_off_n avg i(vmna) from=50n to=90n
meas tran bias_off_p avg i(vmpa) from=50n to=90n
meas tran bias_off_supply avg i(vsupa) from=50n to=90n

* start: last exit from a 2 % band
let error_n_a = abs(i(vmna)/bias_n_a - 1)
let error_p_a = abs(i(vmpa)/bias_p_a - 1)
let error_n_b = abs(i(vmnb)/bias_n_b - 1)
let error_p_b = abs(i(vmpb)/bias_p_b - 1)
meas tran bias_settle_n_a when error_n_a=0.02 cross=last
meas tran bias_settle_p_a when error_p_a=0.02 cross=last
meas tran bias_settle_n_b when error_n_b=0.02 cross=last
meas tran bias_settle_p_b when error_p_b=0.02 cross=last

* enable start from the en edge, power-up start from the ramp's foot
let start_a = (max(bias_settle_n_a, bias_settle_p_a) - 100n)*1e6
let start_b = (max(bias_settle_n_b, bias_settle_p_b) - 100n)*1e6
let start = max(start_a, start_b)
let unit_n = bias_n_a*1e6
let unit_p = bias_p_a*1e6
let current = bias_supply*1e3
let off_unit = max(abs(bias_off_n), abs(bias_off_p))*1e6
let off_current = abs(bias_off_supply)*1e6

echo "bias.start_enable_us = $&start_a"
echo "bias.start_powerup_us = $&start_b"
echo "bias.start_us = $&start"
echo "bias.unit_ua_n = $&unit_n"
echo "bias.unit_ua_p = $&unit_p"
echo "bias.current_ma = $&current"
echo "bias.off_unit_ua = $&off_unit"
echo "bias.off_supply_ua = $&off_current"
.endc
.end
