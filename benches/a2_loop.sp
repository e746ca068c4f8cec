* Nantrode A2 loop gain, broken at out with Rf, Cf, sum and 2 pF in place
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

foreach r 9.9e6 122.6e3
  alterparam rct = $r
  reset
  ac dec 40 1 1g

  * in the current copy the driver returns -i(vinject), and the load takes
  * that plus the 1 A injected
  let driver_v = v(xvoltage.out)
  let load_v = v(xvoltage.fb)
  let driver_i = -i(v.xcurrent.vinject)
  let load_i = driver_i + 1
  source benches/measures/double_injection.ngs
  let dc_gain = db(loop[0])
  if dc_gain gt 40
    source benches/measures/phase_margin.ngs
    if measured eq 1
      echo "unity_gain_hz = $&crossover"
    else
      echo "a2_loop: no 0 dB crossing at Rct $r"
    end
  else
    echo "a2_loop: low-frequency loop gain only $&dc_gain dB at Rct $r"
  end
  destroy all
end
.endc
.end
