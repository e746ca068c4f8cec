* Nantrode narrow range: transfer, range ratio and overrange
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=9.9e6 rcnt=20k high_gain_v=0
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 {high_gain_v}
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

.include benches/copy_probe.spice
.save we s out vdd vwe#branch

.control
let points = 15
let wide_current = vector(points)
let wide_out = vector(points)
let isens = vector(points)
let icopy = vector(points)
let vout = vector(points)
let perr = vector(points)
let vdd_v = 0

* wide range first, 60.6 nA to 4.895 uA, then the narrow range to 1.2235 uA
let k = 0
while k < points
  let r = 9.9e6 * (122.6e3 / 9.9e6) ^ (k / (points - 1))
  alterparam rct = $&r
  reset
  op
  let wide_current[k] = -i(vwe)
  let wide_out[k] = v(out)
  let vdd_v = v(vdd)
  let k = k + 1
end

alterparam high_gain_v = $&vdd_v
let k = 0
while k < points
  let r = 9.9e6 * (490.4e3 / 9.9e6) ^ (k / (points - 1))
  alterparam rct = $&r
  reset
  op
  let isens[k] = -i(vwe)
  let icopy[k] = xdut:sum#branch
  let vout[k] = v(out)
  let perr[k] = (v(we) - v(s) - 0.6) * 1000
  let k = k + 1
end

* 4.895 uA in the narrow range, out at the rail
alterparam rct = 122.6e3
reset
op
let overrange_current = -i(vwe)
let overrange_error = (v(we) - v(s) - 0.6) * 1000

source benches/measures/fit.ngs
if measured eq 1
  let narrow_slope = slope
  source benches/measures/range_ratio.ngs
end
if measured eq 1
  let k = 0
  while k < points
    let pe = perr[k]
    echo "potential_error_mv = $&pe"
    let k = k + 1
  end
  let low_na = isens[0] * 1e9
  let high_ua = isens[points - 1] * 1e6
  echo "sensor_low_na = $&low_na"
  echo "sensor_high_ua = $&high_ua"
else
  echo "narrow: no valid transfer curve"
end
if overrange_current gt 4.5e-6
  echo "overrange_potential_error_mv = $&overrange_error"
else
  echo "narrow: overrange current not reached"
end
.endc
.end
