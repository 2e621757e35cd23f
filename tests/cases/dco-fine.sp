DCO fine range and fine step measurement on lists of known answer
* ==============================================================================================
* dco-fine.sp                            Known answers for benches/dco_fine.ctl
* ==============================================================================================
* Run from the project's root: ngspice -b tests/cases/dco-fine.sp. Exits 1 on any miss.

.control
let misses = 0

* ---------------------------------------------------------------------------------------------
* Least range in band 2 of 4, largest fine step last
* ---------------------------------------------------------------------------------------------
* Steps next to the bands 5, 6, 8 and 8 MHz, spans 12, 10, 11 and 13 MHz
let fine_bottom    = vector(4)
let fine_top       = vector(4)
let fine_bottom[0] = 3000e6
let fine_bottom[1] = 3005e6
let fine_bottom[2] = 3010e6
let fine_bottom[3] = 3016e6
let fine_top[0]    = 3012e6
let fine_top[1]    = 3015e6
let fine_top[2]    = 3021e6
let fine_top[3]    = 3029e6
let fine_lower     = vector(2) * 0 + 3.1e9
let fine_upper     = vector(2)
let fine_upper[0]  = 3.10012e9
let fine_upper[1]  = 3.10018e9
source benches/dco_fine.ctl
let range_error = abs(fine_range_steps - 11/8)
let whole_error = abs(fine_range_whole_steps - 10/8)
let step_error  = abs(fine_lsb_largest - 180e3)
if fine_ok = 1 and range_error < 1e-6 and fine_range_band = 2 and whole_error < 1e-6 and step_error < 1 and fine_lsb_index = 1
  echo "pass: range $&fine_range_steps steps at band $&fine_range_band (1.375 at 2), whole $&fine_range_whole_steps (1.25), step $&fine_lsb_largest Hz (180e3)"
else
  echo "miss: range $&fine_range_steps steps at band $&fine_range_band (1.375 at 2), whole $&fine_range_whole_steps (1.25), step $&fine_lsb_largest Hz (180e3), ok $&fine_ok"
  let misses = misses + 1
end

* ---------------------------------------------------------------------------------------------
* Least range in band 0, largest fine step first
* ---------------------------------------------------------------------------------------------
* band 0 spans 6 MHz next to a 9 MHz step at fine 127
let fine_top[0]   = 3006e6
let fine_upper[0] = 3.10019e9
let fine_upper[1] = 3.10012e9
source benches/dco_fine.ctl
let range_error = abs(fine_range_steps - 6/9)
let whole_error = abs(fine_range_whole_steps - 6/9)
let step_error  = abs(fine_lsb_largest - 190e3)
if fine_ok = 1 and range_error < 1e-6 and fine_range_band = 0 and whole_error < 1e-6 and step_error < 1 and fine_lsb_index = 0
  echo "pass: range $&fine_range_steps steps at band $&fine_range_band (0.667 at 0), whole $&fine_range_whole_steps (0.667), step $&fine_lsb_largest Hz (190e3)"
else
  echo "miss: range $&fine_range_steps steps at band $&fine_range_band (0.667 at 0), whole $&fine_range_whole_steps (0.667), step $&fine_lsb_largest Hz (190e3), ok $&fine_ok"
  let misses = misses + 1
end
let fine_top[0] = 3012e6

* ---------------------------------------------------------------------------------------------
* Inverted band: must fail
* ---------------------------------------------------------------------------------------------
let fine_top[0] = 2999e6
source benches/dco_fine.ctl
if fine_ok = 0 and fine_range_steps < 0
  echo "pass: inverted band refused"
else
  echo "miss: inverted band gave $&fine_range_steps steps"
  let misses = misses + 1
end
let fine_top[0] = 3012e6

* ---------------------------------------------------------------------------------------------
* Band below its neighbour: must fail
* ---------------------------------------------------------------------------------------------
let fine_bottom[2] = 3004e6
source benches/dco_fine.ctl
if fine_ok = 0 and fine_range_steps < 0
  echo "pass: falling band refused"
else
  echo "miss: falling band gave $&fine_range_steps steps"
  let misses = misses + 1
end
let fine_bottom[2] = 3010e6

* ---------------------------------------------------------------------------------------------
* Flat fine step: must fail
* ---------------------------------------------------------------------------------------------
let fine_upper[1] = fine_lower[1]
source benches/dco_fine.ctl
if fine_ok = 0 and fine_lsb_largest < 0
  echo "pass: flat step refused"
else
  echo "miss: flat step gave $&fine_lsb_largest Hz"
  let misses = misses + 1
end
let fine_upper[1] = 3.10012e9

* ---------------------------------------------------------------------------------------------
* One band: must fail
* ---------------------------------------------------------------------------------------------
let fine_bottom_kept = fine_bottom
let fine_top_kept    = fine_top
let fine_bottom      = vector(1) * 0 + 3000e6
let fine_top         = vector(1) * 0 + 3012e6
source benches/dco_fine.ctl
if fine_ok = 0 and fine_range_steps < 0
  echo "pass: one band refused"
else
  echo "miss: one band gave $&fine_range_steps steps"
  let misses = misses + 1
end
let fine_bottom = fine_bottom_kept
let fine_top    = fine_top_kept

* ---------------------------------------------------------------------------------------------
* Upper list short: must fail
* ---------------------------------------------------------------------------------------------
let fine_upper = vector(1) * 0 + 3.10012e9
source benches/dco_fine.ctl
if fine_ok = 0 and fine_lsb_largest < 0
  echo "pass: short upper list refused"
else
  echo "miss: short upper list gave $&fine_lsb_largest Hz"
  let misses = misses + 1
end

if misses > 0
  echo "dco-fine: $&misses misses"
  quit 1
end
echo "dco-fine: all cases pass"
quit 0
.endc
.end
