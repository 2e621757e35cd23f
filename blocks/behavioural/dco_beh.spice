* ==============================================================================================
* dco_beh.spice                             Behavioural DCO stand-in
* ==============================================================================================

* Frequency f0 + band x band_step + fine x fine_lsb, codes read from CMOS levels. Each code bit
* is read linearly between vss and vdd, so a code edge moves the frequency along the bit's
* ramp, as a DAC would.

.subckt dco_beh vdd vss tp tn vbp en b5 b4 b3 b2 b1 b0 d6 d5 d4 d3 d2 d1 d0
+ f0=2.95004e9 band_step=7e6 fine_lsb=150e3 amplitude=0.4

* input loads, buffer estimate
cb5 b5 vss 2f
cb4 b4 vss 2f
cb3 b3 vss 2f
cb2 b2 vss 2f
cb1 b1 vss 2f
cb0 b0 vss 2f
cd6 d6 vss 2f
cd5 d5 vss 2f
cd4 d4 vss 2f
cd3 d3 vss 2f
cd2 d2 vss 2f
cd1 d1 vss 2f
cd0 d0 vss 2f
cen en vss 2f
cvbp vbp vss 2f

* codes
bband band vss v = 32*min(max(v(b5,vss)/v(vdd,vss),0),1) + 16*min(max(v(b4,vss)/v(vdd,vss),0),1)
+ + 8*min(max(v(b3,vss)/v(vdd,vss),0),1) + 4*min(max(v(b2,vss)/v(vdd,vss),0),1)
+ + 2*min(max(v(b1,vss)/v(vdd,vss),0),1) + min(max(v(b0,vss)/v(vdd,vss),0),1)
bfine fine vss v = 64*min(max(v(d6,vss)/v(vdd,vss),0),1) + 32*min(max(v(d5,vss)/v(vdd,vss),0),1)
+ + 16*min(max(v(d4,vss)/v(vdd,vss),0),1) + 8*min(max(v(d3,vss)/v(vdd,vss),0),1)
+ + 4*min(max(v(d2,vss)/v(vdd,vss),0),1) + 2*min(max(v(d1,vss)/v(vdd,vss),0),1)
+ + min(max(v(d0,vss)/v(vdd,vss),0),1)

* Phase in cycles: 1 nF charged at f x 1 nA. The source starts after the operating point, so
* the phase starts at zero; the resistor only gives the node a DC path.
bphase vss phase i = 1e-9*(f0 + band_step*v(band,vss) + fine_lsb*v(fine,vss))*(time > 0)
cphase phase vss 1n
rphase phase vss 1e15

* tank, centred at vdd/2
benable swing vss v = amplitude*min(max(v(en,vss)/v(vdd,vss),0),1)
btp tp_source vss v = v(vdd,vss)/2 + v(swing,vss)*sin(2*pi*v(phase,vss))
btn tn_source vss v = v(vdd,vss)/2 - v(swing,vss)*sin(2*pi*v(phase,vss))
rtp tp_source tp 50
rtn tn_source tn 50

.ends dco_beh
