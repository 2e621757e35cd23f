outbuf testbench: differential swing and current at 3.2 GHz
* ==============================================================================================
* outbuf.sp                                    CML output buffer swing testbench
* ==============================================================================================
* The tank is a 3.2 GHz sine of 0.4 V peak each side about 0.7 V, behind 250 Ohm each side (the
* tank's parallel resistance seen from one side). vbn comes from the bias block. Each output
* carries 100 fF. The tank load is read from an AC run at the balanced bias point.

.include blocks/outbuf.spice
.include blocks/bias.spice

.param frequency=3.2e9
.csparam supply={vdd}

* supplies, buffer measured alone
vsupply vdd_source 0 {vdd}
vsense vdd_source vdd 0
vbias_supply vdd_bias 0 {vdd}

* bias
xbias vdd_bias 0 vdd_bias vbn vbp bias

* tank
vtp tank_p 0 dc 0.7 ac 0.5 sin(0.7 0.4 {frequency} 0 0 0)
vtn tank_n 0 dc 0.7 ac 0.5 180 sin(0.7 0.4 {frequency} 0 0 180)
rtp tank_p ip 250
rtn tank_n in 250

xdut vdd 0 ip in op on vbn outbuf

* loads
cop op 0 100f
con on 0 100f

.control
let period = 1/3.2e9
tran 2p 10n 0 2p

* last ten cycles
let start = 10n - 10*period
set from = "$&start"
let difference = v(op) - v(on)
meas tran outbuf_high max difference from=$from to=10n
meas tran outbuf_low min difference from=$from to=10n
meas tran outbuf_supply_current avg i(vsense) from=$from to=10n
meas tran outbuf_common avg v(op) from=$from to=10n
let swing = outbuf_high - outbuf_low
let current = outbuf_supply_current*1e3
echo "outbuf.swing_vpp_diff = $&swing"
echo "outbuf.current_ma = $&current"
echo "outbuf.common_v = $&outbuf_common"

* load on each tank side at the balanced bias point
ac lin 1 3.2e9 3.2e9
let admittance = i(vtp)/v(ip)
let input_capacitance = abs(imag(admittance))/(2*pi*3.2e9)*1e15
echo "outbuf.input_ff = $&input_capacitance"
.endc
.end
