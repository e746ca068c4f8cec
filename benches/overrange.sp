* Nantrode overrange recovery: 4.895 uA in the narrow range, then the wide range at 20 us
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=122.6k rcnt=20k high_gain_v=0
vdd vdd 0 {vdd}
ibias vdd ibias 250n

* high_gain from a logic output with 5 ns edges behind 1 kOhm, at vdd until
* 20 us; the operating point takes the dc value instead
vhigh_gain high_gain_src 0 dc {high_gain_v} pulse({vdd} 0 20u 5n 5n 1 2)
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

.control
save we s out sum

* settled out in the wide range
op
let settled = v(out)
set wide_value = "$&settled"
destroy all
reset

* Steps of at most 50 ns, a quarter of a percent of the recovery time: at 5 ns
* the recovery at typical read the same to 0.1 ns, at seven times the cost.
tran 5n 121u 0 50n
let out_v = v(out)
let sum_v = v(sum)
let change_at = 20e-6
let change_end = 120e-6
let new_out = $wide_value

* out at the rail and sum pulled down before the change
meas tran rail_out find out_v at=19e-6
meas tran rail_sum find sum_v at=19e-6
let overrange = rail_out gt new_out + 0.1
if overrange eq 1
  echo "rail_out_v = $&rail_out"
  echo "rail_sum_v = $&rail_sum"
  * the band is 0.5 % of the nominal 0.4834 V full scale
  let band = 0.005 * 100e3 * (4.895e-6 - 60.6e-9)
  source benches/measures/recovery.ngs
  if measured eq 0
    echo "overrange: no recovery figure"
  end
else
  echo "overrange: out not above its wide value before the change"
end
.endc
.end
