* Nantrode start-up: supply and bias ramp in 10 us with Cdl uncharged
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias vdd ibias dc 250n pwl(0 0 10u 250n)
* high_gain at vss (wide range), from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

.control
save we s out

foreach r 9.9e6 122.6e3
  alterparam rct = $r
  reset

  * settled values from the operating point, where the sources take their dc values
  op
  let out_op = v(out)
  set out_final = "$&out_op"
  destroy all

  tran 2u 8m uic
  let potential_miss = abs(v(we) - v(s) - 0.6) - 15m
  * output band is 0.5 % of the nominal 0.4834 V full scale
  let out_miss = abs(v(out) - $out_final) - 0.005 * 100e3 * (4.895e-6 - 60.6e-9)
  source benches/measures/settle.ngs
  if measured eq 0
    echo "startup: not settled at Rct $r"
  end
  destroy all
end
.endc
.end
