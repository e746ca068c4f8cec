* Nantrode macro transfer: DC sweep of Rct through the extracted macro, read at its pins
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n
rbias vdd ibias 100meg

* wide range: high_gain held at vss through the driver's 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k

vwe we_src 0 1.0
xcell we_src we s ce cell rct={rct} rcnt={rcnt}
vre_lead re s 0
vsetpoint setpoint_src 0 0.4
rsetpoint setpoint_src setpoint 1k
vref_tia tia_src 0 0.3
rref_tia tia_src vref_tia 1k

* fb is tied to out inside the macro and no pin carries the copy, so the
* sweep reads out and the current that the working electrode delivers
xdut vdd 0 re ce setpoint vref_tia ibias high_gain out nantrode
cload out 0 2p
.save we s out vwe#branch

.control
let points = 15
let isens = vector(points)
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
  let vout[k] = v(out)
  let perr[k] = (v(we) - v(s) - 0.6) * 1000
  let k = k + 1
end

source benches/measures/line_fit.ngs
if measured eq 1
  let k = 0
  while k < points
    let pe = perr[k]
    echo "potential_error_mv = $&pe"
    let k = k + 1
  end
else
  echo "macro_transfer: no valid transfer curve"
end
.endc
.end
