* Nantrode transfer curve and copy error for the datasheet plots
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

* the transfer bench's own log-spaced Rct points, so that the fitted line
* is the one that its figures come from
let k = 0
while k < points
  let r = 9.9e6 * (122.6e3 / 9.9e6) ^ (k / (points - 1))
  alterparam rct = $&r
  reset
  op
  let isens[k] = -i(vwe)
  let icopy[k] = xdut:sum#branch
  let vout[k] = v(out)
  let k = k + 1
end

source benches/measures/fit.ngs
if measured eq 1
  let deviation_pct = 100 * (vout - (offset + slope * current_ua)) / full_scale
  let copy_pct = 100 * (icopy / isens - 1)
  let fit_v = offset + slope * current_ua

  * wrdata writes as many rows as the plot's scale is long, so the columns
  * move to a new plot with the current as its scale
  set sweep = $curplot
  setplot new
  let sensor_ua = {$sweep}.current_ua
  let out_v = {$sweep}.vout
  let fit_v = {$sweep}.fit_v
  let deviation_pct = {$sweep}.deviation_pct
  let copy_pct = {$sweep}.copy_pct
  setscale sensor_ua
  set wr_singlescale
  set wr_vecnames
  wrdata transfer.dat out_v fit_v deviation_pct copy_pct
else
  echo "plot_transfer: no valid transfer curve"
end
.endc
.end
