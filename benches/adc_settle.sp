* Converter input settling after a range change: vin against its settled value when the logic next marks a code valid
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=490.4k rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n

* The kit's MIM model puts 55 mOhm in series with each unit, so top meets
* 4100 branches of 18 S whose currents carry a few pA of rounding. Against
* ngspice's default current tolerance of 1 pA, Newton never settled on the
* reset switch while the array tracked: 19 iterations a time step, 7 min for
* one way at typical, and vin wandering by 0.5 LSB at the end. At 10 pA it
* takes 2 iterations a step, and vin ends within 0.2 LSB of the operating
* point at every corner.
.options abstol=1e-11

* at 1.2235 uA, where out moves furthest, a change of range at 10 us with
* an edge of 5 ns through 1 kOhm: way 1 from the narrow to the wide range,
* way 2 back. With settled = 1 the source stays at the new range, for the
* operating point that gives vin settled.
.param way=1
.param from={way == 1 ? 1 : 0}
.param to={1 - from}
.param settled=1
.param first={settled == 1 ? to : from}
vhigh_gain high_gain_src 0 pwl(0 {first * vdd} 10u {first * vdd} 10.005u {to * vdd})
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
* The operating point in the new range gives vin settled, then the change
* runs until the logic's SETTLE_CYCLES of 1 MHz have passed
* (tests/test_logic.tcl holds the two equal).
let settle = 6.144m
let stop = 10u + settle
op
let settled = v(vin)
set settled_value = "$&settled"
alterparam settled = 0
reset
tran 2u $&stop
let potential = (v(we) - v(s) - 0.6) * 1000
let potential_low = vecmin(potential)
let potential_high = vecmax(potential)
let vin_then = -1
meas tran vin_then find v(vin) at=$&stop
if vin_then > 0
  let residual = abs(vin_then - $settled_value) / 183.1e-6
  echo "residual_lsb = $&residual"
else
  echo "adc_settle: no vin at the end of the change"
end
echo "potential_error_mv = $&potential_low"
echo "potential_error_mv = $&potential_high"
.endc
.end
