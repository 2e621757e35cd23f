* ==============================================================================================
* coil_ilfd.spice                        ILFD tank coil, pi model
* ==============================================================================================

.subckt coil_ilfd vdd vss a b ct

* ---------------------------------------------------------------------------------------------
* Values at 1.6 GHz
* ---------------------------------------------------------------------------------------------
* Loss is 79 % series and 20 % substrate; the end capacitance takes the rest, so Q = coil_q.
.param l_half   = 2.0n
.param c_end    = 50f
.param w_design = {2*3.14159265*1.6e9}
.param r_series = {0.79*w_design*l_half/coil_q}
.param r_end    = {w_design*l_half*coil_q/0.2}

* Substrate path as oxide capacitance in series with substrate resistance, sized to give
* c_end in parallel with r_end at 1.6 GHz; a plain resistor to vss would draw DC current.
.param q_end    = {w_design*r_end*c_end}
.param c_oxide  = {c_end*(1+q_end*q_end)/(q_end*q_end)}
.param r_sub    = {r_end/(1+q_end*q_end)}

* ---------------------------------------------------------------------------------------------
* Halves
* ---------------------------------------------------------------------------------------------
l_a   a      mid_a  {l_half}   $ 4.0 nH differential
r_a   mid_a  ct     {r_series} $ 1.4 ohm at Q 11
l_b   b      mid_b  {l_half}   $ 4.0 nH differential
r_b   mid_b  ct     {r_series} $ 1.4 ohm at Q 11

* ---------------------------------------------------------------------------------------------
* End shunts
* ---------------------------------------------------------------------------------------------
c_a   a      sub_a  {c_oxide}  $ 0.2 pF oxide
r_sa  sub_a  vss    {r_sub}    $ 0.8 kohm substrate at Q 11
c_b   b      sub_b  {c_oxide}  $ 0.2 pF oxide
r_sb  sub_b  vss    {r_sub}    $ 0.8 kohm substrate at Q 11
.ends coil_ilfd
