* Converter input: out's noise at the sampled node through the anti-alias low-pass
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=122.6k rcnt=20k high_gain_v=0
vdd vdd 0 {vdd}
ibias vdd ibias 250n
vhigh_gain high_gain_src 0 {high_gain_v}
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

* input reference for .noise only; the figure is the output noise
inoise_test we s dc 0 ac 1

* the array tracks with its top plate reset, so it sits on vin with the
* filter capacitor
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
* wide range at its top, then the narrow range at its top
foreach narrow 0 1
  if $narrow eq 1
    op
    let vdd_v = v(vdd)
    alterparam high_gain_v = $&vdd_v
    alterparam rct = 490.4k
    reset
    set prefix = narrow_
  else
    set prefix = ""
  end
  noise v(vin) inoise_test dec 20 0.1 10meg
  setplot noise2
  let vin_uv = onoise_total * 1e6
  if vin_uv gt 0
    echo "{$prefix}vin_uv_rms = $&vin_uv"
  else
    echo "adc_out_noise: no integrated noise, narrow range $narrow"
  end
  destroy all
end
.endc
.end
