threshold of an outer comparator with the input common mode moved
.include $ROOT/build/netlists/quantizer.spice
.include $ROOT/benches/fixture.inc

* target is the ideal threshold of comparator 1 (-0.28) or 15 (+0.28), shift the input common
* mode's move from 0.70 V. Both reach the control block through these two sources.
.param target=-0.28 shift=0
vtarget target 0 {target}
vshift shift 0 {shift}

vinp inp_src 0 0.70
vinn inn_src 0 0.70

.option method=gear reltol=1e-4
.save v(vdd) v(clkd) v(q1) v(q15) v(target) v(shift)

.control
set num_threads=1
* The parameters are read from an operating point into variables, which outlive its plot.
op
let read_goal = v(target)
let read_shift = v(shift)
set goal = $&read_goal
set shift = $&read_shift
setplot const
let goal = $goal
let cm = 0.70 + $shift
let trip = goal
let step = 0.016

* SEARCH
* The search covers 32 mV either side of the ideal threshold in 0.125 mV steps. Each step runs
* eight periods, so the references reach their clocked state, and reads the eighth decision 302 ps
* before the ninth rising edge, where the encoder's word register samples it.
repeat 8
  reset
  let plus = cm + trip / 2
  let minus = cm - trip / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 5p 8.5n
  let half = v(vdd)[0] / 2
  meas tran teighth when v(clkd)=$&half rise=8
  let tread = teighth + 1n - 302p
  if goal < 0
    meas tran level find v(q1) at=$&tread
  else
    meas tran level find v(q15) at=$&tread
  end
  if level > half
    let trip = trip - step
  else
    let trip = trip + step
  end
  let step = step / 2
end

* A threshold that the search could not bracket reads as saturated, and its figure is not a finding.
let saturated = 0
if abs(trip - goal) > 0.0315
  let saturated = 1
end
let threshold_mv = trip * 1000
let error_mv = (trip - goal) * 1000
let shift_mv = cm * 1000 - 700
print threshold_mv error_mv shift_mv saturated
.endc
.end
