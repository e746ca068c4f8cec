* Nantrode input-referred current noise at 4.895 uA, and at 1.2235 uA in the narrow range
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=122.6k rcnt=20k high_gain_v=0
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 {high_gain_v}
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

* test current across Rct, where the sensor current flows
inoise_test we s dc 0 ac 1

.control
* wide range at its top, then the narrow range at its top, figures prefixed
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
  noise v(out) inoise_test dec 20 0.1 1k
  setplot noise2
  let current_na = inoise_total * 1e9
  let output_uv = onoise_total * 1e6
  if current_na gt 0
    echo "{$prefix}current_na_rms = $&current_na"
    echo "{$prefix}output_uv_rms = $&output_uv"
  else
    echo "noise: no integrated noise, narrow range $narrow"
  end
  destroy all
end
.endc
.end
