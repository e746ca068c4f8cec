* Nantrode transfer: DC sweep of Rct over the sensor current range
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain at vss (wide range), from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

.include benches/copy_probe.spice
.save we s out vwe#branch

.control
let points = 15
let isens = vector(points)
let icopy = vector(points)
let vout = vector(points)
let perr = vector(points)

* log-spaced Rct from 9.9 MOhm down to 122.6 kOhm
let k = 0
while k < points
  let r = 9.9e6 * (122.6e3 / 9.9e6) ^ (k / (points - 1))
  alterparam rct = $&r
  reset
  op
  let isens[k] = -i(vwe)
  let icopy[k] = xdut:sum#branch
  let vout[k] = v(out)
  let perr[k] = (v(we) - v(s) - 0.6) * 1000
  let k = k + 1
end

* fit figures, then the potential at every point and the range swept
source benches/measures/fit.ngs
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
  echo "transfer: no valid transfer curve"
end
.endc
.end
