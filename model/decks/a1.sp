* Nantrode model parameters: A1 and its sink, potential error against the sensor current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/cell.spice
* The cell's charge-transfer resistance is left open, and the sweep of
* benches/sensor_sweep.spice sets the sensor current.
.param rct=1e15 rcnt=20k sweep_end=122.6e3
vdd vdd 0 {vdd}

* bias current with 100 MOhm output resistance, and A2's bias unit as the load of ib_a2
ibias vdd ibias 250n
rbias vdd ibias 100meg
xload_a2 ib_a2 ib_a2 vdd vdd sg13_lv_pmos w=1u l=4u

* cell and references as in the whole circuit's harness
vwe we_src 0 1.0
xcell we_src we s ce cell rct={rct} rcnt={rcnt}
.include $ROOT/benches/sensor_sweep.spice
vre_lead re s 0
vsetpoint setpoint_src 0 0.4
rsetpoint setpoint_src setpoint 1k

* sum held by A2 at 0.3 V
vsum sum 0 0.3

xmirror ce sum gate vcas 0 sense_mirror
xa1 re setpoint gate vm ib_a1 vdd 0 control_amp
xbias ibias gate vcas vm ib_a1 ib_a2 vdd 0 bias
xwire_gate gate 0 cparasitic c=60f
xwire_vcas vcas 0 cparasitic c=30f
xwire_vm vm 0 cparasitic c=30f
xwire_ce ce 0 cparasitic c=30f
xwire_re re 0 cparasitic c=30f
xwire_ib_a1 ib_a1 0 cparasitic c=20f

.save we s vwe#branch

.control
let points = 15
dc vstep 0 14 1
let k = 0
while k < points
  let sensed = -i(vwe)[k]
  let error_v = v(we)[k] - v(s)[k] - 0.6
  echo "a1_point $&sensed $&error_v"
  let k = k + 1
end
.endc
.end
