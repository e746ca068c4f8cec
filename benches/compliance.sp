* Nantrode mirror compliance: 0.25 V across the sink stack at 4.895 uA
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=122.6k rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n
.include benches/fixture.spice

.control
save we s ce @n.xdut.xmirror.xmc2.nsg13_lv_nmos[ids] vwe#branch

* raise the counter interface until ce sits at 0.25 V: four operating points,
* each followed by a Newton step on the branch's own drop, because ce moves
* with the current it sets
let target = 0.25
let rc = 20e3
let step = 0
while step < 4
  alterparam rcnt = $&rc
  reset
  op
  let isens = -i(vwe)
  let rc = rc + (v(ce) - target) / isens
  let step = step + 1
end
let icopy = @n.xdut.xmirror.xmc2.nsg13_lv_nmos[ids]
let error = 100 * abs(icopy / isens - 1)
let miss = abs(v(ce) - target)
if miss lt 2e-3
  echo "copy_error_pct = $&error"
  let stack = v(ce)
  echo "stack_v = $&stack"
else
  echo "compliance: ce not at 0.25 V"
end
.endc
.end
