* ==============================================================================================
* loop_settle.spice                        Behavioural DCO and divide-by-32 for settling
* ==============================================================================================

* The frequency is a cubic in vtune about centre, fitted to the DCO assembly at the corner with
* the band held at its preset. The divider restarts as the TSPC divider does: div high in reset,
* and the first rising edge 32 - start DCO cycles after rst_n rises. Node cycles carries the DCO's
* phase in cycles for measurement.

.subckt loop_settle vdd vss vtune rst_n div divb cycles
+ centre=0.25 frequency=3.2e9 slope=0 curve=0 cubic=0 start=4 edge=50p

* input loads: varactor gates estimate, reset buffer estimate
cvtune vtune vss 100f
crst_n rst_n vss 2f

* frequency, in GHz
bfrequency frequency vss v = 1e-9*({frequency} + {slope}*(v(vtune,vss)-{centre})
+ + {curve}*(v(vtune,vss)-{centre})^2 + {cubic}*(v(vtune,vss)-{centre})^3)

* Integrate the phase from the first time step only, since the operating point would charge an
* open capacitor. 1 pF at 1 mA per GHz gives one volt a cycle.
bcycles vss cycles i = 1e-3*v(frequency,vss)*(time > 0)
ccycles cycles vss 1p
rcycles cycles vss 1e15

* divider count, held while rst_n is low
brelease release vss v = min(max((v(rst_n,vss)/v(vdd,vss) - 0.4)/0.2, 0), 1)
bcount vss count i = 1e-3*v(frequency,vss)*v(release,vss)*(time > 0)
ccount count vss 1p
rcount count vss 1e15

* outputs, tanh squares at a 32nd of the count; 2.197 is twice atanh(0.8)
.param sharpness = {2.197*32/(2*3.14159265*frequency*edge)}
bdiv div_source vss v = v(vdd,vss)/2*(1 + tanh({sharpness}*sin(2*3.14159265*(v(count,vss) + {start})/32)))
bdivb divb_source vss v = v(vdd,vss)/2*(1 - tanh({sharpness}*sin(2*3.14159265*(v(count,vss) + {start})/32)))
rdiv div_source div 100
rdivb divb_source divb 100

.ends loop_settle
