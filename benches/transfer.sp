* Nantrode transfer: DC sweep of Rct over the sensor current range
.include netlist/nantrode.spice
.include benches/cell.spice
* The cell's charge-transfer resistance is left open, and the sweep of
* benches/sensor_sweep.spice sets the sensor current.
.param rct=1e15 rcnt=20k sweep_end=122.6e3
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain at vss (wide range), from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice
.include benches/sensor_sweep.spice

.include benches/copy_probe.spice
.save we s out vwe#branch

.control
let points = 15
let isens = vector(points)
let icopy = vector(points)
let vout = vector(points)
let perr = vector(points)

* log-spaced Rct from 9.9 MOhm down to 122.6 kOhm
dc vstep 0 14 1
let k = 0
while k < points
  let isens[k] = -i(vwe)[k]
  let icopy[k] = xdut:sum#branch[k]
  let vout[k] = v(out)[k]
  let perr[k] = (v(we)[k] - v(s)[k] - 0.6) * 1000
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
