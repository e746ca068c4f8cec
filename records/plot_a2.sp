* Nantrode A2 loop gain against frequency for the datasheet plots
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 {vdd}

* The potentiostat's own wiring, with A2's output stage (out) and its
* feedback end (fb, with Rf, Cf and the 2 pF load) meeting through the
* injection sources. Two copies run side by side, one with the voltage
* injected and one with the current, for Middlebrook's double injection.
.subckt a2_harness vdd ibias vinject_ac=1 iinject_ac=0
vwe we_src 0 1.0
xcell we_src we s ce cell rct={rct} rcnt={rcnt}
vsetpoint setpoint_src 0 0.4
rsetpoint setpoint_src setpoint 1k
vref_tia tia_src 0 0.3
rref_tia tia_src vref_tia 1k
rbias vdd ibias 100meg

xcore vdd 0 s ce setpoint vref_tia ibias out fb nantrode_core
cload fb 0 2p

vinject fb out dc 0 ac {vinject_ac}
iinject 0 fb dc 0 ac {iinject_ac}
.ends a2_harness

ibias_v vdd ibias_v 250n
ibias_i vdd ibias_i 250n
xvoltage vdd ibias_v a2_harness vinject_ac=1 iinject_ac=0
xcurrent vdd ibias_i a2_harness vinject_ac=0 iinject_ac=1

.control
save xvoltage.out xvoltage.fb v.xcurrent.vinject#branch

* the a2_loop bench's two ends of the range, one file an Rct
foreach r 9.9e6 122.6e3
  alterparam rct = $r
  reset
  ac dec 40 1 1g
  let driver_v = v(xvoltage.out)
  let load_v = v(xvoltage.fb)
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
