* Nantrode input-referred current noise at 4.895 uA
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=122.6k rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n
.include benches/fixture.spice

* test current across Rct, where the sensor current flows
inoise_test we s dc 0 ac 1

.control
noise v(out) inoise_test dec 20 0.1 1k
setplot noise2
let current_na = inoise_total * 1e9
let output_uv = onoise_total * 1e6
if current_na gt 0
  echo "current_na_rms = $&current_na"
  echo "output_uv_rms = $&output_uv"
else
  echo "noise: no integrated noise"
end
.endc
.end
