* Converter input settling after a range change: vin against its settled value when the logic next marks a code valid
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=490.4k rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n

* at 1.2235 uA, where out moves furthest, a change of range at 10 us with
* an edge of 5 ns through 1 kOhm
.param from=0 to=1
vhigh_gain high_gain_src 0 pwl(0 {from * vdd} 10u {from * vdd} 10.005u {to * vdd})
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

* the array tracking with its top plate reset, as between conversions
vrefh vrefh_src 0 1.0
rrefh vrefh_src vrefh 1k
vrefl vrefl_src 0 0.25
rrefl vrefl_src vrefl 1k
vcm vcm_src 0 0.625
rcm vcm_src vcm 1k
vtrack track 0 {vdd}
vsample sample 0 {vdd}
vcompare compare 0 0
vlow low 0 0
xdac out vin top vrefh vrefl track low low low low low low low
+ low low low low low low low low low vdd 0 adc_dac
xcomparator top vcm sample compare comp vdd 0 adc_comparator

.control
* Each way: the operating point in the new range gives vin settled, then the
* change runs until the logic's SETTLE_CYCLES of 1 MHz have passed
* (tests/test_logic.tcl holds the two equal).
let settle = 6.144m
let stop = 10u + settle
let potential_low = 1e9
let potential_high = -1e9
foreach way 1 2
  if $way eq 1
    alterparam from = 1
    alterparam to = 1
  else
    alterparam from = 0
    alterparam to = 0
  end
  reset
  op
  let settled = v(vin)
  set settled_value = "$&settled"
  if $way eq 1
    alterparam from = 0
  else
    alterparam from = 1
  end
  reset
  tran 2u $&stop
  let potential = (v(we) - v(s) - 0.6) * 1000
  let potential_low = min(potential_low, vecmin(potential))
  let potential_high = max(potential_high, vecmax(potential))
  let vin_then = -1
  meas tran vin_then find v(vin) at=$&stop
  if vin_then > 0
    let residual = abs(vin_then - $settled_value) / 183.1e-6
    echo "residual_lsb = $&residual"
  else
    echo "adc_settle: no vin at the end of change $way"
  end
  destroy all
end
echo "potential_error_mv = $&potential_low"
echo "potential_error_mv = $&potential_high"
.endc
.end
