*ng_script
* ==============================================================================================
* dco_fine.ctl                           DCO fine range and largest fine step
* ==============================================================================================
* Source it with fine_bottom and fine_top (each band at fine 0 and 127, Hz, two bands or more),
* and fine_lower and fine_upper (each sampled step's two codes, Hz). A band's fine range counts
* in the largest band step next to it, at fine 0 or 127, and fine_range_whole_steps in the
* largest step of the whole range. A negative, flat or inverted input leaves fine_ok at 0.

let fine_ok                = 0
let fine_range_steps       = -1
let fine_range_band        = -1
let fine_range_whole_steps = -1
let fine_lsb_largest       = -1
let fine_lsb_index         = -1
let fine_faults            = 0

* band steps at both fine rails
let fine_bands = length(fine_bottom)
if fine_bands < 2 or length(fine_top) <> fine_bands
  let fine_faults = fine_faults + 1
  echo "Error: dco fine range: $&fine_bands bands or top list missing"
end
let fine_step_whole = 0
let fine_step_next  = vector(fine_bands) * 0
let fine_index = 0
while fine_index < fine_bands - 1 and fine_faults = 0
  let fine_above      = fine_index + 1
  let fine_step_low   = fine_bottom[$&fine_above] - fine_bottom[$&fine_index]
  let fine_step_high  = fine_top[$&fine_above] - fine_top[$&fine_index]
  if fine_step_low <= 0 or fine_step_high <= 0
    let fine_faults = fine_faults + 1
    echo "Error: dco fine range: band $&fine_index to $&fine_above does not raise the frequency"
  end
  let fine_step_pair = fine_step_low
  if fine_step_high > fine_step_pair
    let fine_step_pair = fine_step_high
  end
  if fine_step_pair > fine_step_next[$&fine_index]
    let fine_step_next[$&fine_index] = fine_step_pair
  end
  if fine_step_pair > fine_step_next[$&fine_above]
    let fine_step_next[$&fine_above] = fine_step_pair
  end
  if fine_step_pair > fine_step_whole
    let fine_step_whole = fine_step_pair
  end
  let fine_index = fine_index + 1
end

* each band's range over its neighbouring steps
let fine_range_least      = 1e30
let fine_span_least       = 1e30
let fine_index = 0
while fine_index < fine_bands and fine_faults = 0
  let fine_span = fine_top[$&fine_index] - fine_bottom[$&fine_index]
  if fine_bottom[$&fine_index] <= 0 or fine_span <= 0
    let fine_faults = fine_faults + 1
    echo "Error: dco fine range: band $&fine_index has no rising fine range"
  else
    let fine_range = fine_span / fine_step_next[$&fine_index]
    if fine_range < fine_range_least
      let fine_range_least = fine_range
      let fine_range_band  = fine_index
    end
    if fine_span < fine_span_least
      let fine_span_least = fine_span
    end
  end
  let fine_index = fine_index + 1
end

* largest sampled step
let fine_pairs = length(fine_lower)
if fine_pairs < 1 or length(fine_upper) <> fine_pairs
  let fine_faults = fine_faults + 1
  echo "Error: dco fine step: $&fine_pairs sampled steps or upper list missing"
end
let fine_step_largest = 0
let fine_index = 0
while fine_index < fine_pairs and fine_faults = 0
  let fine_step = fine_upper[$&fine_index] - fine_lower[$&fine_index]
  if fine_lower[$&fine_index] <= 0 or fine_step <= 0
    let fine_faults = fine_faults + 1
    echo "Error: dco fine step $&fine_index does not raise the frequency"
  end
  if fine_step > fine_step_largest
    let fine_step_largest = fine_step
    let fine_lsb_index    = fine_index
  end
  let fine_index = fine_index + 1
end

if fine_faults = 0
  let fine_range_steps       = fine_range_least
  let fine_range_whole_steps = fine_span_least / fine_step_whole
  let fine_lsb_largest       = fine_step_largest
  let fine_ok                = 1
else
  let fine_range_band = -1
  let fine_lsb_index  = -1
end
