* ILFD, CML divider and CML-to-CMOS converter, locked
* ==============================================================================================
* prescaler.sp                           ILFD, div2_cml and cml2cmos at lock
* ==============================================================================================

.include blocks/bias.spice
.include blocks/coil_ilfd.spice
.include blocks/ilfd.spice
.include blocks/div2_cml.spice
.include blocks/cml2cmos.spice
.include blocks/slip_xor.spice
.include blocks/div8_tspc.spice

* ---------------------------------------------------------------------------------------------
* Supplies, one a block
* ---------------------------------------------------------------------------------------------
vdd_ilfd     vdd_ilfd     0        {vdd}
vct          ct           vdd_ilfd 0
vdd_div      vdd_div      0        {vdd}
vdd_cml2cmos vdd_cml2cmos 0        {vdd}
vdd_load     vdd_load     0        {vdd}
vdd_bias     vdd_bias     0        {vdd}

xbias vdd_bias 0 vdd_bias vbn vbp bias

* ---------------------------------------------------------------------------------------------
* DCO stand-in
* ---------------------------------------------------------------------------------------------
* tp on a 0.7 V common mode, behind 50 ohm: about twice the characteristic impedance of the DCO
* tank seen from one side (sqrt(1.25 nH / 2 pF)). The amplitude is set in the control section.
vinj tp_source 0 dc 0.7 sin(0.7 0.595 3.2e9)
rinj tp_source tp 50

* ---------------------------------------------------------------------------------------------
* Chain
* ---------------------------------------------------------------------------------------------
xcoil     vdd_ilfd     0 ilfd_p ilfd_n ct coil_ilfd
* The injection dummy sits on ground: this bench has no tn, and the dummy reaches the ILFD only
* through vbn.
xilfd     vdd_ilfd     0 tp 0 ilfd_p ilfd_n ct vbn t3 t2 t1 t0 ilfd
xdiv2     vdd_div      0 ilfd_p ilfd_n div_p div_n vbn div2_cml
xcml2cmos vdd_cml2cmos 0 div_p div_n clock cml2cmos

* ---------------------------------------------------------------------------------------------
* Next stages as loads
* ---------------------------------------------------------------------------------------------
* slip_xor's b input on the ILFD, its a input held at static CML levels in place of slip_div2
v_slip_ap slip_ap 0 {vdd-0.1}
v_slip_an slip_an 0 {vdd-0.5}
xslip_xor vdd_load 0 vdd_load slip_ap slip_an ilfd_p ilfd_n slip_op slip_on vbn slip_xor
c_slip_op slip_op 0 10f
c_slip_on slip_on 0 10f

* div8_tspc on the CMOS clock, running; its outputs carry bbpd and logic estimates
v_rst_n rst_n_source 0 {vdd}
r_rst_n rst_n_source rst_n 1k
xdiv8 vdd_load 0 clock rst_n div divb state2 state1 state0 div8_tspc
c_div   div    0 5f
c_divb  divb   0 5f
c_state2 state2 0 5f
c_state1 state1 0 5f
c_state0 state0 0 5f

* trim code from logic outputs through 1 kohm
vt3 t3_source 0 0
vt2 t2_source 0 0
vt1 t1_source 0 0
vt0 t0_source 0 0
rt3 t3_source t3 1k
rt2 t2_source t2 1k
rt1 t1_source t1 1k
rt0 t0_source t0 1k

* start-up kicks, differential, 200 ps: the ILFD and the divider are balanced at power-up
ikick     ilfd_p ilfd_n pulse(0 2m 0 20p 20p 200p 1)
ikick_div div_p  div_n  pulse(0 0.5m 0 20p 20p 200p 1)

.option method=trap

.control
save v(ilfd_p) v(ilfd_n) v(div_p) v(div_n) v(clock) v(vdd_ilfd)
+ i(vdd_ilfd) i(vdd_div) i(vdd_cml2cmos)

* ---------------------------------------------------------------------------------------------
* Settings and results
* ---------------------------------------------------------------------------------------------
* Keep every lasting vector in the const plot: a vector made after a tran lives in that
* tran's plot and is lost at the next one.
setplot const
let inj_peak    = 0
let tol         = 1e-4
let free_stop   = 30e-9
let free_from   = 15e-9
let lock_stop   = 100e-9
let lock_from   = 62e-9
let targets     = vector(3)
let targets[0]  = 3.12e9
let targets[1]  = 3.20e9
let targets[2]  = 3.28e9
set names       = ( 3120 3200 3280 )

let v_logic      = 0
let v_half       = 0
let fr           = vector(16)
let code         = 0
let bit3         = 0
let bit2         = 0
let bit1         = 0
let bit0         = 0
let target_index = 0
let fd           = 0
let best         = 0
let err_best     = 0
let all_locked   = 1
let duty_worst   = 0

op
let v_logic = v(vdd_ilfd)
let v_half  = v_logic/2

* Drive tp at half the DCO's differential swing from the dco testbench (schematic, DCO
* datasheet section 4): 1.19, 1.10 and 1.22 V at tt, ss and ff. The corner is told by its
* supply, since a deck sees no corner name.
let inj_peak = 0.595
if v_logic < 1.75
  let inj_peak = 0.55
end
if v_logic > 1.85
  let inj_peak = 0.61
end

* ---------------------------------------------------------------------------------------------
* Free-running frequency of every code, with the divider as load
* ---------------------------------------------------------------------------------------------
alter @vinj[sin] = [ 0.7 0 3.2e9 ]
let code = 0
while code < 16
  let bit3 = v_logic*floor(code/8)
  let bit2 = v_logic*(floor(code/4)-2*floor(code/8))
  let bit1 = v_logic*(floor(code/2)-2*floor(code/4))
  let bit0 = v_logic*(code-2*floor(code/2))
  alter vt3 = $&bit3
  alter vt2 = $&bit2
  alter vt1 = $&bit1
  alter vt0 = $&bit0
  tran 1p $&free_stop 0 6.25p
  let vd = v(ilfd_p)-v(ilfd_n)
  meas tran t_free trig vd val=0 rise=1 td=$&free_from targ vd val=0 rise=17 td=$&free_from
  let fr[code] = 16/t_free/1e9
  let code = code + 1
end

* ---------------------------------------------------------------------------------------------
* Locked chain at each input frequency, nearest code
* ---------------------------------------------------------------------------------------------
let target_index = 0
foreach name $names
  let fd = targets[target_index]
  let target_index = target_index + 1

  let best = 0
  let err_best = 1
  let code = 0
  while code < 16
    let err = abs(2*fr[code]*1e9 - fd)/fd
    if err < err_best
      let err_best = err
      let best = code
    end
    let code = code + 1
  end
  let bit3 = v_logic*floor(best/8)
  let bit2 = v_logic*(floor(best/4)-2*floor(best/8))
  let bit1 = v_logic*(floor(best/2)-2*floor(best/4))
  let bit0 = v_logic*(best-2*floor(best/2))
  alter vt3 = $&bit3
  alter vt2 = $&bit2
  alter vt1 = $&bit1
  alter vt0 = $&bit0
  alter @vinj[sin] = [ 0.7 $&inj_peak $&fd ]
  tran 1p $&lock_stop 0 6.25p

  * ILFD output over 50 cycles
  let vd = v(ilfd_p)-v(ilfd_n)
  meas tran t_ilfd trig vd val=0 rise=1 td=$&lock_from targ vd val=0 rise=51 td=$&lock_from
  let ilfd_fout_{$name}_ghz = 50/t_ilfd/1e9
  let ilfd_ratio = 2*ilfd_fout_{$name}_ghz*1e9/fd
  let ilfd_locked_{$name} = 0
  if abs(ilfd_ratio - 1) < tol
    let ilfd_locked_{$name} = 1
  else
    let all_locked = 0
  end

  * CML divider output
  let vdiv = v(div_p)-v(div_n)
  meas tran t_div trig vdiv val=0 rise=1 td=$&lock_from targ vdiv val=0 rise=25 td=$&lock_from
  meas tran vdiv_peak max vdiv from=$&lock_from to=$&lock_stop
  let div_fout_{$name}_ghz = 24/t_div/1e9
  let div_swing_{$name}_v = vdiv_peak

  * CMOS clock: frequency over 24 cycles, duty of one cycle
  meas tran t_rise1 when v(clock)=$&v_half rise=1 td=$&lock_from
  meas tran t_fall1 when v(clock)=$&v_half fall=1 td=$&t_rise1
  meas tran t_rise25 when v(clock)=$&v_half rise=25 td=$&lock_from
  meas tran clock_high max v(clock) from=$&lock_from to=$&lock_stop
  meas tran clock_low min v(clock) from=$&lock_from to=$&lock_stop
  let cmos_fout_{$name}_ghz = 24/(t_rise25 - t_rise1)/1e9
  let cmos_duty_{$name}_pct = 100*(t_fall1 - t_rise1)/((t_rise25 - t_rise1)/24)
  let cmos_swing_{$name}_v = clock_high - clock_low
  let duty_error = abs(cmos_duty_{$name}_pct - 50)
  if duty_error > duty_worst
    let duty_worst = duty_error
  end

  * supply currents
  meas tran i_ilfd avg i(vdd_ilfd) from=$&lock_from to=$&lock_stop
  meas tran i_div avg i(vdd_div) from=$&lock_from to=$&lock_stop
  meas tran i_cml2cmos avg i(vdd_cml2cmos) from=$&lock_from to=$&lock_stop
  let i_ilfd_{$name}_ma = -i_ilfd*1000
  let i_div2_{$name}_ma = -i_div*1000
  let i_cml2cmos_{$name}_ma = -i_cml2cmos*1000

  let code_{$name} = best
  print code_{$name} ilfd_fout_{$name}_ghz ilfd_locked_{$name} div_fout_{$name}_ghz div_swing_{$name}_v
  print cmos_fout_{$name}_ghz cmos_duty_{$name}_pct cmos_swing_{$name}_v
  print i_ilfd_{$name}_ma i_div2_{$name}_ma i_cml2cmos_{$name}_ma
end
let duty_error_pct = duty_worst
print all_locked
print duty_error_pct
.endc
.end
