* Converter noise: the comparator's preamplifier over its integration time, the array's sampled charge, and the code noise of both
.param compare_v=0 top_offset=0.2m
vdd vdd 0 {vdd}
vvcm vcm_source 0 0.625
rvcm vcm_source vcm 1k

* converting, and one compare edge through 1 kOhm for the integration time
* in the transient, held high in the noise run
vsample sample 0 0
vcompare compare_source 0 dc {compare_v} pwl(0 0 0.5u 0 0.503u {vdd})
rcompare compare_source compare 1k

* top driven as the noise's input, 0.2 mV above vcm in the transient
vtop top 0 dc {0.625 + top_offset} ac 1
xwire_top top 0 cparasitic c=50f

xdut top vcm sample compare comp vdd 0 adc_comparator
xwire_comp comp 0 cparasitic c=20f

.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=122.6k rcnt=20k
ibias vdd ibias 250n
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

* input reference for .noise only; the figure is the output noise
inoise_test we s dc 0 ac 1

* the array tracking out at the top of the wide range with its top plate
* reset, the state that sample's fall freezes
vrefh vrefh_src 0 1.0
rrefh vrefh_src vrefh 1k
vrefl vrefl_src 0 0.25
rrefl vrefl_src vrefl 1k
varray_vcm array_vcm_src 0 0.625
rarray_vcm array_vcm_src array_vcm 1k
vtrack track 0 {vdd}
varray_sample array_sample 0 {vdd}
varray_compare array_compare 0 0
vlow low 0 0
xdac out vin array_top vrefh vrefl track low low low low low low low
+ low low low low low low low low low vdd 0 adc_dac
xarray_comparator array_top array_vcm array_sample array_compare array_comp vdd 0 adc_comparator

* The array holds the charge sum of C_k (plate_k - top), so its noise, as a
* voltage on the whole array, is the unit-weighted mean of the plates less
* top. Above the input switches' poles the plates part from vin, so top
* less vin alone would count their wideband noise, which the charge does not.
bcharge charge 0 v = (512 * (v(xdac.plate_seg0) + v(xdac.plate_seg1) + v(xdac.plate_seg2)
+ + v(xdac.plate_seg3) + v(xdac.plate_seg4) + v(xdac.plate_seg5) + v(xdac.plate_seg6))
+ + 256 * v(xdac.plate_bit8) + 128 * v(xdac.plate_bit7) + 64 * v(xdac.plate_bit6)
+ + 32 * v(xdac.plate_bit5) + 16 * v(xdac.plate_bit4) + 8 * v(xdac.plate_bit3)
+ + 4 * v(xdac.plate_bit2) + 2 * v(xdac.plate_bit1) + v(xdac.plate_bit0) + v(xdac.plate_term)) / 4096
+ - v(array_top)

.control
* the array's charge first: out's noise through the filter and the
* switches' kT/C on the array, as the conversion sees them
noise v(charge) inoise_test dec 20 0.1 1g
setplot noise2
let sampled_uv = onoise_total * 1e6
set sampled = 0
set comparator = 0
if sampled_uv gt 0
  echo "sampled_uv_rms = $&sampled_uv"
  set sampled = "$&sampled_uv"
else
  echo "adc_noise: no integrated noise on the array"
end
destroy all

* then the comparator alone
save vdd xdut.compare_t xdut.fire xdut.a_top xdut.a_ref

* Integration time: the equalizing switch opens with compare_t and the latch
* fires with fire. The time constant comes from three equally spaced points
* of the outputs' approach in between, with the latch still off.
tran 0.5n 1u
let half = v(vdd)[0] / 2
let released_at = -1
let fired_at = -1
meas tran released_at when v(xdut.compare_t)=$&half rise=1
meas tran fired_at when v(xdut.fire)=$&half rise=1
let integration_time = fired_at - released_at
let spacing = integration_time / 4
let first_at = released_at + spacing
let second_at = first_at + spacing
let third_at = second_at + spacing
let difference = v(xdut.a_ref) - v(xdut.a_top)
let first = -1e9
let second = -1e9
let third = -1e9
meas tran first find difference at=$&first_at
meas tran second find difference at=$&second_at
meas tran third find difference at=$&third_at
let measured = 0
let timed = 0
let timed = released_at gt 0 and fired_at gt released_at and first gt -1e8 and second gt -1e8 and third gt -1e8
if timed eq 1
  source benches/measures/noise_band.ngs
end
let vdd_v = v(vdd)[0]
set vdd_value = "$&vdd_v"

* The preamplifier's outputs are free with compare high. 0.1 Hz keeps the
* flicker noise of the specification's band. The sweep ends on the first of
* its points at or above the band, so 100 points a decade keep that within
* 2.3 %.
if measured eq 1
  set integration = "$&integration_time"
  set time_constant = "$&time_constant"
  set band = "$&band_hz"
  destroy all
  alterparam compare_v = $vdd_value
  alterparam top_offset = 0
  reset
  noise v(xdut.a_top, xdut.a_ref) vtop dec 100 0.1 $band 1
  setplot noise2
  let noise_uv = inoise_total * 1e6
  let integration_ns = $integration * 1e9
  let time_constant_ns = $time_constant * 1e9
  let band_mhz = $band / 1e6
  if noise_uv gt 0
    echo "noise_uv_rms = $&noise_uv"
    set comparator = "$&noise_uv"
    echo "integration_ns = $&integration_ns"
    echo "time_constant_ns = $&time_constant_ns"
    echo "noise_band_mhz = $&band_mhz"
  else
    echo "adc_noise: no integrated noise in the preamplifier"
  end
else
  echo "adc_noise: no integration time or time constant"
end

* code noise in LSB of 183.1 uV, both figures present or none
if $comparator gt 0 and $sampled gt 0
  let code_noise = sqrt($comparator ^ 2 + $sampled ^ 2) / 183.1
  echo "code_noise_lsb = $&code_noise"
end
.endc
.end
