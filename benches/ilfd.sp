* ILFD bench: free-running trim curve and locking edges
* ==============================================================================================
* ilfd.sp                                ILFD trim curve and locking range
* ==============================================================================================

.include blocks/bias.spice
.include blocks/coil_ilfd.spice
.include blocks/ilfd.spice
.include blocks/div2_cml.spice

* ---------------------------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------------------------
vdd_ilfd vdd      0   {vdd}
vct      ct       vdd 0
vdd_div  vdd_div  0   {vdd}
vdd_bias vdd_bias 0   {vdd}

xbias vdd_bias 0 vdd_bias vbn vbp bias

* ---------------------------------------------------------------------------------------------
* DCO stand-in
* ---------------------------------------------------------------------------------------------
* tp on a 0.7 V common mode, behind 50 ohm: about twice the characteristic impedance of the DCO
* tank seen from one side (sqrt(1.25 nH / 2 pF)). The amplitude is set in the control section.
vinj tp_source 0 dc 0.7 sin(0.7 0.595 3.2e9)
rinj tp_source tp 50

* ---------------------------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------------------------
xcoil vdd 0 op on ct coil_ilfd
* The injection dummy sits on ground: this bench has no tn, and the dummy reaches the ILFD only
* through vbn.
xdut  vdd 0 tp 0 op on ct vbn t3 t2 t1 t0 ilfd

* trim code from logic outputs through 1 kohm
vt3 t3_source 0 0
vt2 t2_source 0 0
vt1 t1_source 0 0
vt0 t0_source 0 0
rt3 t3_source t3 1k
rt2 t2_source t2 1k
rt1 t1_source t1 1k
rt0 t0_source t0 1k

* ---------------------------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------------------------
xdiv2 vdd_div 0 op on div_p div_n vbn div2_cml

* Estimates stand in for slip_xor and cml2cmos to save CPU time; the prescaler bench has both
* blocks. slip_xor's b input is 50 fF in series with an 8 um gate, and cml2cmos's input is 53 fF
* in series with a small inverter gate.
c_slip_p     op    0 10f
c_slip_n     on    0 10f
c_cml2cmos_p div_p 0 5f
c_cml2cmos_n div_n 0 5f

* start-up kicks, differential, 200 ps: the ILFD and the divider are balanced at power-up
ikick     op    on    pulse(0 2m 0 20p 20p 200p 1)
ikick_div div_p div_n pulse(0 0.5m 0 20p 20p 200p 1)

.option method=trap

.control
save v(op) v(on) v(vdd) i(vct) i(vdd_ilfd)

* ---------------------------------------------------------------------------------------------
* Settings and results
* ---------------------------------------------------------------------------------------------
* Keep every lasting vector in the const plot: a vector made after a tran lives in that
* tran's plot and is lost at the next one.
setplot const
let inj_peak        = 0
let tol             = 1e-4
let first_pct       = 2.5
let coarse_pct      = 1.5
let coarse_max      = 4
let fine_max        = 4
let free_stop       = 30e-9
let free_from       = 15e-9
let lock_stop       = 70e-9
let lock_from       = 42e-9
let lock_cycles     = 41
let targets         = vector(3)
let targets[0]      = 3.12e9
let targets[1]      = 3.20e9
let targets[2]      = 3.28e9
set names           = ( 3120 3200 3280 )

let v_logic         = 0
let fr              = vector(16)
let code            = 0
let step            = 0
let step_max_pct    = 0
let step_min_pct    = 100
let lr_side_min_pct = 100
let target_index    = 0
let fd              = 0
let best            = 0
let err_best        = 0
let extent          = vector(2)
let centre_locked   = 0
let side_index      = 0
let side            = 0
let lo              = 0
let hi              = 0
let k               = 0
let j               = 0
let state           = 0
let off             = 0
let fin             = 0
let t_lock          = 0
let ratio           = 0
let locked          = 0

* logic high is the supply
op
let v_logic = v(vdd)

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
* Free-running frequency of every code
* ---------------------------------------------------------------------------------------------
alter @vinj[sin] = [ 0.7 0 3.2e9 ]
let code = 0
while code < 16
  alter vt3 = v_logic*floor(code/8)
  alter vt2 = v_logic*(floor(code/4)-2*floor(code/8))
  alter vt1 = v_logic*(floor(code/2)-2*floor(code/4))
  alter vt0 = v_logic*(code-2*floor(code/2))
  tran 1p $&free_stop 0 6.25p
  let vd = v(op)-v(on)
  meas tran t_free trig vd val=0 rise=1 td=$&free_from targ vd val=0 rise=17 td=$&free_from
  let fr[code] = 16/t_free/1e9
  set c = "$&code"
  let fr_code{$c}_ghz = fr[code]
  print fr_code{$c}_ghz
  let code = code + 1
end

let code = 1
while code < 16
  let step = (fr[code]/fr[code-1] - 1)*100
  if step > step_max_pct
    let step_max_pct = step
  end
  let code = code + 1
end
let code = 1
while code < 16
  let step = (fr[code]/fr[code-1] - 1)*100
  if step < step_min_pct
    let step_min_pct = step
  end
  let code = code + 1
end
let trim_low_ghz  = 2*fr[0]
let trim_high_ghz = 2*fr[15]
print step_max_pct
print step_min_pct
print trim_low_ghz
print trim_high_ghz

* ---------------------------------------------------------------------------------------------
* Locking edges about the nearest code
* ---------------------------------------------------------------------------------------------
* A run counts as locked when the mean output frequency over 40 cycles after 42 ns is half the
* input within 1e-4, which allows 0.004 cycles of slip. Each side steps out from 2.5 % in 1.5 %
* steps to the first unlocked point, then halves the bracket four times. The edge kept is the
* last locked frequency, so the range printed is a lower bound to within 0.1 %.
foreach name $names
  let fd = targets[target_index]
  let target_index = target_index + 1

  * nearest code by free-running frequency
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
  alter vt3 = v_logic*floor(best/8)
  alter vt2 = v_logic*(floor(best/4)-2*floor(best/8))
  alter vt1 = v_logic*(floor(best/2)-2*floor(best/4))
  alter vt0 = v_logic*(best-2*floor(best/2))
  let code_{$name} = best
  print code_{$name}

  * sides: -1 below fd, +1 above; state 0 centre, 1 coarse, 2 fine, 3 done
  let centre_locked = 1
  let side_index = 0
  while side_index < 2
    let side = 2*side_index - 1
    let lo = 0
    let hi = 0
    let k = 0
    let j = 0
    let state = 1
    if side_index = 0
      let state = 0
    end
    if centre_locked = 0
      let state = 3
    end
    while state < 3
      let off = 0
      if state = 1
        let off = (first_pct + k*coarse_pct)/100
      end
      if state = 2
        let off = (lo + hi)/2
      end
      let fin = fd*(1 + side*off)
      alter @vinj[sin] = [ 0.7 $&inj_peak $&fin ]
      tran 1p $&lock_stop 0 6.25p
      let vd = v(op)-v(on)
      let t_lock = 0
      meas tran t_lock trig vd val=0 rise=1 td=$&lock_from targ vd val=0 rise=$&lock_cycles td=$&lock_from
      let ratio = 2*(lock_cycles-1)/t_lock/fin
      let locked = 0
      if abs(ratio - 1) < tol
        let locked = 1
      end
      if state = 0
        let centre_locked = locked
        meas tran i_centre avg i(vdd_ilfd) from=$&lock_from to=$&lock_stop
        meas tran vd_centre max vd from=$&lock_from to=$&lock_stop
        let i_{$name}_ma = -i_centre*1000
        let swing_{$name}_v = vd_centre
        print i_{$name}_ma swing_{$name}_v
        let state = 1
        if locked = 0
          let state = 3
        end
      else
        if state = 1
          if locked = 1
            let lo = off
            let k = k + 1
            if k >= coarse_max
              let state = 3
            end
          else
            let hi = off
            let state = 2
          end
        else
          if locked = 1
            let lo = off
          else
            let hi = off
          end
          let j = j + 1
          if j >= fine_max
            let state = 3
          end
        end
      end
    end
    let extent[side_index] = lo*100
    let side_index = side_index + 1
  end
  let lr_low_{$name}_pct  = extent[0]
  let lr_high_{$name}_pct = extent[1]
  let lr_half_{$name}_pct = (extent[0] + extent[1])/2
  print lr_low_{$name}_pct lr_high_{$name}_pct lr_half_{$name}_pct
  if extent[0] < lr_side_min_pct
    let lr_side_min_pct = extent[0]
  end
  if extent[1] < lr_side_min_pct
    let lr_side_min_pct = extent[1]
  end
end
print lr_side_min_pct
.endc
.end
