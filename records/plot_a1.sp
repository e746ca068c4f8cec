* Nantrode A1 loop gain against frequency for the datasheet plots
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain at vss (wide range), from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

.control
save re s

* the a1_loop bench's break and Rct values, one file an Rct
foreach r 9.9e6 2.47e6 1.1e6 545e3 245e3 122.6e3
  alterparam rct = $r
  reset
  ac dec 40 0.01 100meg
  let loop = -v(s) / v(re)
  source benches/measures/phase_margin.ngs

  set sweep = $curplot
  setplot new
  let frequency_hz = real({$sweep}.frequency)
  let gain_db = db({$sweep}.loop)
  let phase_deg = cph({$sweep}.loop) * 180 / pi
  setscale frequency_hz
  set wr_singlescale
  set wr_vecnames
  wrdata a1_$r gain_db phase_deg
  destroy all
end
.endc
.end
