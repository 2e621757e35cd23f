Charge of kicks set during a transient: current source against coupling capacitor
* ==============================================================================================
* kick-charge.sp                         Known answers for the DCO kicks' coupling capacitor
* ==============================================================================================
* Run from the project's root: ngspice -b tests/cases/kick-charge.sp. Exits 1 on any miss.

* current kicks into one 1 pF node, voltage steps through 2 fF into another
ikick      0 current_node pwl(0 0 1 0)
ccurrent   current_node 0 1p
rcurrent   current_node 0 1e9
vkick      kick 0 pwl(0 0 1 0)
ckick      kick coupled_node 2f
ccoupled   coupled_node 0 0.998p
rcoupled   coupled_node 0 1e9

.control
let misses = 0

* four 25 fC kicks 100.4 ps apart, each at another place on the 3.125 ps grid, set after 1 ns
stop when time > 1n
tran 3.125p 1.5n 0 3.125p
alter @ikick[pwl] = [ 0 0 1.0013e-9 0 1.0033e-9 5m 1.0063e-9 5m 1.0083e-9 0 1.1017e-9 0 1.1037e-9 5m 1.1067e-9 5m 1.1087e-9 0 1.2021e-9 0 1.2041e-9 5m 1.2071e-9 5m 1.2091e-9 0 1.3025e-9 0 1.3045e-9 5m 1.3075e-9 5m 1.3095e-9 0 ]
alter @vkick[pwl] = [ 0 0 1.0013e-9 0 1.0083e-9 12.5 1.1017e-9 12.5 1.1087e-9 25 1.2021e-9 25 1.2091e-9 37.5 1.3025e-9 37.5 1.3095e-9 50 ]
delete all
resume

* charge of each kick over 25 fC
let worst_current  = 0
let worst_coupled  = 0
let index = 0
while index < 4
  let before = 0.99e-9 + index * 100.4e-12
  let after  = before + 100.4e-12
  meas tran current_before find v(current_node) at=$&before
  meas tran current_after  find v(current_node) at=$&after
  meas tran coupled_before find v(coupled_node) at=$&before
  meas tran coupled_after  find v(coupled_node) at=$&after
  let current_share = (current_after - current_before) * 1p / 25f
  let coupled_share = (coupled_after - coupled_before) * 1p / 25f
  echo "kick $&index: current source $&current_share, coupling capacitor $&coupled_share of 25 fC"
  if abs(current_share - 1) > worst_current
    let worst_current = abs(current_share - 1)
  end
  if abs(coupled_share - 1) > worst_coupled
    let worst_coupled = abs(coupled_share - 1)
  end
  let index = index + 1
end

* the coupling capacitor must be exact; the current source's error is printed for comparison
echo "current source: off by up to $&worst_current on the grid"
if worst_coupled < 1e-3
  echo "pass: coupling capacitor within $&worst_coupled of each charge"
else
  echo "miss: coupling capacitor off by $&worst_coupled"
  let misses = misses + 1
end

if misses > 0
  echo "kick-charge: $&misses misses"
  quit 1
end
echo "kick-charge: all cases pass"
quit 0
.endc
.end
