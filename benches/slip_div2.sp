slip_div2 testbench: division, supply current and tank load
* ==============================================================================================
* slip_div2.sp                                 Checker divider testbench
* ==============================================================================================
* The DCO tank is a sine pair at its common mode and single-sided peak behind 250 Ohm a side, the
* tank's resistance at resonance. The peak is 0.4 V a side, the least swing the DCO guarantees;
* at the 0.6 to 0.7 V a side of the DCO at tt the load changes by under 0.4 fF. The input
* admittance is the fundamental of the pin current against the pin voltage, so it is the
* large-signal load that the tank sees.

.include blocks/bias.spice
.include blocks/slip_div2.spice
.include blocks/slip_xor.spice

.param fin      = 3.2e9
.param enable   = 1
.param tank_cm  = 0.7
.param tank_amp = 0.4

* supplies and bias
vdd vdd 0 {vdd}
vsense_dut vdd vdd_dut 0
xbias vdd 0 vdd vbn vbp bias

* enable, logic level through the register's drive
ven en_source 0 {enable*vdd}
ren en_source en 1k
cen en 0 5f

* DCO tank
vtp tp_source 0 sin({tank_cm} {tank_amp} {fin} 0 0 0)
vtn tn_source 0 sin({tank_cm} {tank_amp} {fin} 0 0 180)
rtp tp_source tp 250
rtn tn_source tn 250
vsense_ip tp ip 0
vsense_in tn in 0

* divider
xdut vdd_dut 0 en ip in op on vbn slip_div2

* next stage, slip_xor with its ILFD inputs at rest
xload vdd 0 vdd op on ilfd_p ilfd_n xor_p xor_n vbn slip_xor
rilfd_p vdd ilfd_p 200
rilfd_n vdd ilfd_n 200

.control
set num_threads=1
let settle    = 4n
let cycles    = 32
let frequency = vector(3)
let frequency[0] = 3.12e9
let frequency[1] = 3.20e9
let frequency[2] = 3.28e9
let cin_p   = vector(2)
let cin_n   = vector(2)
let rin_p   = vector(2)
let rin_n   = vector(2)
let supply  = vector(2)
let fout    = vector(3)
let swing   = 0
let delay   = 0

* enable on at every input frequency, then off at the middle one
let run = 0
while run < 4
  setplot const
  if run < 3
    let f = frequency[run]
    alterparam enable = 1
  else
    let f = frequency[1]
    alterparam enable = 0
  end
  alterparam fin = $&f
  reset
  let step = 1/(f*64)
  let stop = settle + (cycles + 2)/f
  tran $&step $&stop 0 $&step

  * output frequency over eight periods
  if const.run < 3
    meas tran t_first when v(op)=v(on) rise=1 td=$&settle
    meas tran t_last  when v(op)=v(on) rise=9 td=$&settle
    let const.fout[const.run] = 8/(t_last - t_first)
  end

  * delay from the tank crossing that clocks the output to the output crossing, at 3.2 GHz
  if const.run eq 1
    meas tran t_output when v(op)=v(on) rise=1 td=$&settle
    meas tran t_tank when v(ip)=v(in) rise=1 td=t_output-0.3125n
    let lag = t_output - t_tank
    let const.delay = lag - floor(lag*2*f)/(2*f)
  end

  * input admittance, fundamental over whole cycles
  linearize v(ip) v(in) i(vsense_ip) i(vsense_in) v(op) v(on) i(vsense_dut)
  let first = floor(const.settle/const.step + 0.5)
  let last  = first + const.cycles*64 - 1
  let t   = time[first,last]
  let w   = 2*pi*const.f
  let cw  = cos(w*t)
  let sw  = sin(w*t)
  let vp  = v(ip)[first,last]
  let vn  = v(in)[first,last]
  let ip  = i(vsense_ip)[first,last]
  let in  = i(vsense_in)[first,last]
  let vpr = 2*mean(vp*cw)
  let vpi = -2*mean(vp*sw)
  let ipr = 2*mean(ip*cw)
  let ipi = -2*mean(ip*sw)
  let vnr = 2*mean(vn*cw)
  let vni = -2*mean(vn*sw)
  let inr = 2*mean(in*cw)
  let ini = -2*mean(in*sw)
  let gp  = (ipr*vpr + ipi*vpi)/(vpr^2 + vpi^2)
  let bp  = (ipi*vpr - ipr*vpi)/(vpr^2 + vpi^2)
  let gn  = (inr*vnr + ini*vni)/(vnr^2 + vni^2)
  let bn  = (ini*vnr - inr*vni)/(vnr^2 + vni^2)
  let state = 0
  if const.run eq 3
    let state = 1
  end
  if const.run eq 1 or const.run eq 3
    let const.cin_p[state]  = bp/w
    let const.cin_n[state]  = bn/w
    let const.rin_p[state]  = 1/gp
    let const.rin_n[state]  = 1/gn
    let const.supply[state] = mean(i(vsense_dut)[first,last])
  end
  if const.run eq 1
    let const.swing = vecmax(v(op)[first,last] - v(on)[first,last])
  end
  setplot previous
  let const.run = const.run + 1
end

* figures
setplot const
let fout_ghz  = fout/1e9
let cin_on_p  = cin_p[0]*1e15
let cin_on_n  = cin_n[0]*1e15
let cin_off_p = cin_p[1]*1e15
let cin_off_n = cin_n[1]*1e15
let cin_on    = max(cin_on_p, cin_on_n)
let cin_off   = max(cin_off_p, cin_off_n)
let rin_on    = min(rin_p[0], rin_n[0])/1e3
let rin_off   = min(rin_p[1], rin_n[1])/1e3
let current_ma     = supply[0]*1e3
let current_off_ua = supply[1]*1e6
let swing_mv  = swing*1e3
let delay_ps  = delay*1e12
let f0 = fout_ghz[0]
let f1 = fout_ghz[1]
let f2 = fout_ghz[2]
echo "input 3.12, 3.20, 3.28 GHz"
echo "fout_ghz = $&f0"
echo "fout_ghz = $&f1"
echo "fout_ghz = $&f2"
echo "current_ma = $&current_ma"
echo "current_off_ua = $&current_off_ua"
echo "swing_mv = $&swing_mv"
echo "delay_ps = $&delay_ps"
echo "cin_on_ff = $&cin_on"
echo "cin_off_ff = $&cin_off"
echo "cin_on_p_ff = $&cin_on_p"
echo "cin_on_n_ff = $&cin_on_n"
echo "cin_off_p_ff = $&cin_off_p"
echo "cin_off_n_ff = $&cin_off_n"
echo "rin_on_kohm = $&rin_on"
echo "rin_off_kohm = $&rin_off"
.endc
.end
