* Nantrode saturation margins of the mirror stack, schematic only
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
* VDS - VDSAT from PSP's own vds and vdss. M1 and M2 are read at their top
* segment, which holds the stack's pinch-off, and d1 is the whole stack's VDS.
setplot const
let rc = 20e3
foreach k 0 1 2
  set point = compliance
  if $k eq 0
    alterparam rct = 122.6e3
    let step = 0
    while step < 4
      alterparam rcnt = $&rc
      reset
      op
      let rc = rc + (v(ce) - 0.25) / (-i(vwe))
      let step = step + 1
    end
  else
    alterparam rcnt = 20e3
    set point = low
    alterparam rct = 9.9e6
    if $k eq 2
      set point = high
      alterparam rct = 122.6e3
    end
    reset
    op
  end
  let sensor = -i(vwe) * 1e9
  let ce_v = v(ce)
  let d1_v = v(xdut.xmirror.d1)
  let m1 = 1000 * (@n.xdut.xmirror.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xmirror.xm1a.nsg13_lv_nmos[vdss])
  let m2 = 1000 * (@n.xdut.xmirror.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xmirror.xm2a.nsg13_lv_nmos[vdss])
  let mc1 = 1000 * (@n.xdut.xmirror.xmc1.nsg13_lv_nmos[vds] - @n.xdut.xmirror.xmc1.nsg13_lv_nmos[vdss])
  let mc2 = 1000 * (@n.xdut.xmirror.xmc2.nsg13_lv_nmos[vds] - @n.xdut.xmirror.xmc2.nsg13_lv_nmos[vdss])
  echo "sensor_na_$point = $&sensor"
  echo "ce_v_$point = $&ce_v"
  echo "d1_v_$point = $&d1_v"
  echo "m1_margin_mv_$point = $&m1"
  echo "m2_margin_mv_$point = $&m2"
  echo "mc1_margin_mv_$point = $&mc1"
  echo "mc2_margin_mv_$point = $&mc2"
end
.endc
.end
