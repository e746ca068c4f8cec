* Nantrode A2 loop gain against frequency for the datasheet plots
.include netlist/nantrode.spice
.include benches/cell.spice
.include benches/a2_harness.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 {vdd}

ibias_v vdd ibias_v 250n
ibias_i vdd ibias_i 250n
xvoltage vdd ibias_v a2_harness vinject_ac=1 iinject_ac=0
xcurrent vdd ibias_i a2_harness vinject_ac=0 iinject_ac=1

.control
save xvoltage.fb xvoltage.sum v.xcurrent.vinject#branch

* the a2_loop bench's two ends of the range, one file an Rct
foreach r 9.9e6 122.6e3
  alterparam rct = $r
  reset
  ac dec 40 1 1g
  let driver_v = v(xvoltage.fb)
  let load_v = v(xvoltage.sum)
  let driver_i = -i(v.xcurrent.vinject)
  let load_i = driver_i + 1
  source benches/measures/double_injection.ngs
  source benches/measures/phase_margin.ngs

  set sweep = $curplot
  setplot new
  let frequency_hz = real({$sweep}.frequency)
  let gain_db = db({$sweep}.loop)
  let phase_deg = cph({$sweep}.loop) * 180 / pi
  setscale frequency_hz
  set wr_singlescale
  set wr_vecnames
  wrdata a2_$r gain_db phase_deg
  destroy all
end
.endc
.end
