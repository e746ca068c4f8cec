* Nantrode model comparison: the whole circuit over the transfer bench's sweep
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/nantrode.spice
.include $ROOT/benches/cell.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n
.include $ROOT/benches/fixture.spice

.save we s out vwe#branch

.control
let points = 15
let k = 0
while k < points
  let r = 9.9e6 * (122.6e3 / 9.9e6) ^ (k / (points - 1))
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
.end
