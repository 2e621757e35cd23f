* ==============================================================================================
* tubil_top.spice                             TUBIL loop: analog blocks and logic
* ==============================================================================================

.subckt tubil_top vdd vss ref rst_n clk_outp clk_outn lock
+ preset_band=32 preset_fine=64 preset_ilfd=8 preset_start=1 gear_override=0

* ---------------------------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------------------------
xbias vdd vss en_bias vbn vbp bias

* ---------------------------------------------------------------------------------------------
* DCO and output buffer
* ---------------------------------------------------------------------------------------------
xdco vdd vss tp tn vbp en_dco b5 b4 b3 b2 b1 b0 d6 d5 d4 d3 d2 d1 d0 dco_assembly
xoutbuf vdd vss tp tn clk_outp clk_outn vbn outbuf

* ---------------------------------------------------------------------------------------------
* Feedback divider: ILFD, CML divide-by-2, level shift, TSPC divide-by-8
* ---------------------------------------------------------------------------------------------
* The ILFD coil's centre tap feeds its pair from vdd.
xilfd vdd vss tp tn ilfd_p ilfd_n vdd vbn t3 t2 t1 t0 ilfd
xcoil_ilfd vdd vss ilfd_p ilfd_n vdd coil_ilfd
xdiv2 vdd vss ilfd_p ilfd_n half_p half_n vbn div2_cml
xcml2cmos vdd vss half_p half_n quarter cml2cmos
xdiv8 vdd vss quarter div_rst_n div divb state2 state1 state0 div8_tspc

* ---------------------------------------------------------------------------------------------
* Phase detector
* ---------------------------------------------------------------------------------------------
xbbpd vdd vss ref div divb early bbpd

* ---------------------------------------------------------------------------------------------
* Slip checker
* ---------------------------------------------------------------------------------------------
xslip_div2 vdd vss en_slip tp tn slip_p slip_n vbn slip_div2
xslip_xor vdd vss en_checker slip_p slip_n ilfd_p ilfd_n xor_p xor_n vbn slip_xor
xslip_filter vdd vss xor_p xor_n filter_p filter_n slip_filter
xslip_comp vdd vss en_checker ref filter_p filter_n slip slip_comp

* ---------------------------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------------------------
* The logic drives the preset codes and the enables from the operating point on.
xlogic vdd vss ref rst_n early slip div state2 state1 state0
+ b5 b4 b3 b2 b1 b0 d6 d5 d4 d3 d2 d1 d0 t3 t2 t1 t0
+ div_rst_n en_bias en_dco en_slip en_checker lock gear tubil_logic
+ preset_band={preset_band} preset_fine={preset_fine} preset_ilfd={preset_ilfd}
+ preset_start={preset_start} gear_override={gear_override}

.ends tubil_top
