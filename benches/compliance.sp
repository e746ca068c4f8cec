* Nantrode mirror compliance: 0.25 V across the sink stack at 4.895 uA
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=122.6k rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain at vss (wide range), from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

* At some counter resistances of the search, gmin stepping gave up after its
* default 10 steps and the transient op that followed landed far off target.
.option gminsteps=50

.include benches/copy_probe.spice
.save we s ce vwe#branch

.control

* Raise the counter interface until ce sits at 0.30 V and then at 0.25 V:
* four operating points each, each followed by a Newton step on the branch's
* own drop, because ce moves with the current it sets. The vectors live in
* the constant plot, so that they outlast each operating point's plot.
setplot const
let targets = vector(2)
let targets[0] = 0.30
let targets[1] = 0.25
let errors = vector(2)
let misses = vector(2)
let rc = 20e3
let point = 0
while point < 2
  let step = 0
  while step < 4
    alterparam rcnt = $&rc
    reset
    op
    let isens = -i(vwe)
    let rc = rc + (v(ce) - targets[point]) / isens
    let step = step + 1
  end
  let errors[point] = 100 * (xdut:sum#branch / isens - 1)
  let misses[point] = abs(v(ce) - targets[point])
  let point = point + 1
end

* copy error at 0.25 V, and the copy's shift from 0.30 V, which stays near
* zero only while all four devices of the stack are saturated
source benches/measures/copy_shift.ngs
if measured eq 0
  echo "compliance: ce not at 0.30 V and 0.25 V"
end
.endc
.end
