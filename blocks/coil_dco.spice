* ==============================================================================================
* coil_dco.spice                          DCO tank coil, pi model
* ==============================================================================================

.subckt coil_dco vdd vss a b ct

* values at 3.2 GHz
* Loss is four fifths series metal and one fifth substrate, so Q = coil_q at 3.2 GHz.
* q_trim restores Q after the end capacitance raises the apparent inductance.
.param frequency_q     = 3.2e9
.param inductance_half = 1.25e-9
.param capacitance_end = 15f
.param series_share    = 0.8
.param q_trim          = 1.009
.param omega_q         = {6.283185307*frequency_q}
.param resistance_half = {omega_q*inductance_half*series_share/(coil_q*q_trim)}
.param resistance_end  = {omega_q*inductance_half*coil_q*q_trim/(1-series_share)}

* Model the substrate path as oxide capacitance in series with substrate resistance, equal to
* capacitance_end across resistance_end at 3.2 GHz; a plain resistor to vss would steal tail current.
.param q_end           = {omega_q*resistance_end*capacitance_end}
.param capacitance_oxide = {capacitance_end*(1+q_end*q_end)/(q_end*q_end)}
.param resistance_substrate = {resistance_end/(1+q_end*q_end)}

* halves
l_a   a      middle_a  {inductance_half}
r_a   middle_a  ct     {resistance_half}
l_b   b      middle_b  {inductance_half}
r_b   middle_b  ct     {resistance_half}

* end shunts
c_a   a      substrate_a  {capacitance_oxide}
r_sa  substrate_a  vss    {resistance_substrate}
c_b   b      substrate_b  {capacitance_oxide}
r_sb  substrate_b  vss    {resistance_substrate}
.ends coil_dco
