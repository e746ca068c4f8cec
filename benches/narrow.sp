* Nantrode narrow range: transfer, range ratio and overrange
.include netlist/nantrode.spice
.include benches/cell.spice
* The cell's charge-transfer resistance is left open, and the sweeps of
* benches/sensor_sweep.spice set the sensor current.
.param rct=1e15 rcnt=20k sweep_end=122.6e3
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice
.include benches/sensor_sweep.spice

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
let wide_span = ln(122.6e3 / 9.9e6)
let narrow_span = ln(490.4e3 / 9.9e6)

* wide range first, 60.6 nA to 4.895 uA, then the narrow range to 1.2235 uA.
* Each sweep's vectors are copied element by element into the vectors
* above, which stay in the plot that every later sweep reads.
dc vstep 0 14 1
let k = 0
while k < points
  let wide_current[k] = -i(vwe)[k]
  let wide_out[k] = v(out)[k]
  let k = k + 1
end
let vdd_v = v(vdd)[0]

alter vhigh_gain dc = $&vdd_v
alter vspan dc = $&narrow_span
dc vstep 0 14 1
let k = 0
while k < points
  let isens[k] = -i(vwe)[k]
  let icopy[k] = xdut:sum#branch[k]
  let vout[k] = v(out)[k]
  let perr[k] = (v(we)[k] - v(s)[k] - 0.6) * 1000
  let k = k + 1
end

* 4.895 uA in the narrow range, out at the rail
alter vspan dc = $&wide_span
alter vstep dc = 14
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
