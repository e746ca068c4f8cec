* Nantrode noise spectra at 4.895 uA for the datasheet plots
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=122.6k rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain at vss (wide range), from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

* the noise bench's test current across Rct
inoise_test we s dc 0 ac 1

.control
noise v(out) inoise_test dec 20 0.1 1k
setplot noise2
let current_na = inoise_total * 1e9
echo "current_na_rms = $&current_na"

setplot noise1
let frequency_hz = real(frequency)
let output_nv = onoise_spectrum * 1e9
let input_pa = inoise_spectrum * 1e12
setscale frequency_hz
set wr_singlescale
set wr_vecnames
wrdata noise.dat output_nv input_pa
.endc
.end
