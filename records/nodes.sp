* Nantrode node voltages at both ends of the sensor current range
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
foreach k 0 1
  set point = low
  alterparam rct = 9.9e6
  if $k eq 1
    set point = high
    alterparam rct = 122.6e3
  end
  reset
  op

  let sensor = -i(vwe) * 1e9
  let gate_v = v(xdut.gate)
  let vcas_v = v(xdut.vcas)
  let ce_v = v(ce)
  let sum_v = v(sum)
  let out_v = v(out)
  let vm_v = v(xdut.vm)
  let drive_v = v(xdut.xa1.drive)
  let d1_v = v(xdut.xmirror.d1)
  echo "sensor_na_$point = $&sensor"
  echo "gate_v_$point = $&gate_v"
  echo "vcas_v_$point = $&vcas_v"
  echo "ce_v_$point = $&ce_v"
  echo "sum_v_$point = $&sum_v"
  echo "out_v_$point = $&out_v"
  echo "vm_v_$point = $&vm_v"
  echo "drive_v_$point = $&drive_v"
  echo "d1_v_$point = $&d1_v"

  * out peaks at full scale, and its headroom is taken to this corner's vdd
  if $k eq 1
    let headroom = (v(vdd) - v(out)) * 1000
    let supply = v(vdd)
    echo "vdd_v = $&supply"
    echo "out_headroom_mv = $&headroom"
  end
end
.endc
.end
