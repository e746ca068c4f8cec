* Nantrode quiescent power at 60.6 nA, from a transient
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 {vdd}

* the bias source hangs on vdd, so its 250 nA counts as supply current
ibias vdd ibias 250n
* high_gain at vss (wide range), from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

.include benches/copy_probe.spice
.save vdd vdd#branch

.control
tran 10u 3m
meas tran supply avg vdd#branch from=2m to=3m
meas tran supply_v avg v(vdd) from=2m to=3m
meas tran copy avg xdut:sum#branch from=2m to=3m
let quiescent = (-supply - copy) * supply_v * 1e6
let copy_na = copy * 1e9
if copy gt 0
  echo "quiescent_uw = $&quiescent"
  echo "copy_na = $&copy_na"
else
  echo "power: copy current not found"
end
.endc
.end
