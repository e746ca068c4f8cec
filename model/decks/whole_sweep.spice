* The whole circuit over Rct from 9.9 MOhm to last_rct, in the range that
* high_gain_v selects. The deck includes the netlists and benches/fixture.spice;
* the cell's charge-transfer resistance is left open, and the sweep of
* benches/sensor_sweep.spice sets the sensor current.
.param rct=1e15 rcnt=20k sweep_end={last_rct}
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 {high_gain_v}
rhigh_gain high_gain_src high_gain 1k

.save we s out vwe#branch

.control
let points = 15
dc vstep 0 14 1
let k = 0
while k < points
  let sensed = -i(vwe)[k]
  let out_v = v(out)[k]
  let error_v = v(we)[k] - v(s)[k] - 0.6
  echo "whole_point $&sensed $&out_v $&error_v"
  let k = k + 1
end
.endc
