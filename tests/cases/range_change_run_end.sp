* Range change with out drifting 5 mV high, and the window ending with the run
* ngspice's meas finds no value at the last time point, so change_end is out of
* its reach here.
vout out 0 pwl(0 0.4 10u 0.4 11u 0.7 25u 0.7 30u 0.705)
vsum sum 0 pwl(0 0.9 10u 0.9 10.5u 0.95 14u 0.9 30u 0.9)
vpotential potential 0 pwl(0 0 10u 0 10.5u 6 12u 0 30u 0)

.control
set num_threads=1
tran 10n 30u 0 10n
let out_v = v(out)
let sum_v = v(sum)
let potential_mv = v(potential)
let change_at = 10e-6
let change_end = 30e-6
let old_out = 0.4
let new_out = 0.7
let band = 2.4e-3
source benches/measures/range_change.ngs
echo measured $&measured
.endc
.end
