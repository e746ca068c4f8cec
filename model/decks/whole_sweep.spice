* The whole circuit over Rct from 9.9 MOhm to last_rct, in the range that
* high_gain_v selects. The deck includes the netlists and benches/fixture.spice.
.param rct=9.9e6 rcnt=20k
.csparam last_rct={last_rct}
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 {high_gain_v}
rhigh_gain high_gain_src high_gain 1k

.save we s out vwe#branch

.control
let points = 15
let k = 0
while k < points
  let r = 9.9e6 * (last_rct / 9.9e6) ^ (k / (points - 1))
  alterparam rct = $&r
  reset
  op
  let sensed = -i(vwe)
  let out_v = v(out)
  let error_v = v(we) - v(s) - 0.6
  echo "whole_point $&sensed $&out_v $&error_v"
  let k = k + 1
end
.endc
