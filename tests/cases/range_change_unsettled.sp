* Range change up from 0.4 V to 0.7 V with out drifting 5 mV high by the end of the window
vout out 0 pwl(0 0.4 10u 0.4 11u 0.7 25u 0.7 30u 0.705 40u 0.705)
vsum sum 0 pwl(0 0.9 10u 0.9 10.5u 0.95 14u 0.9 40u 0.9)
vpotential potential 0 pwl(0 0 10u 0 10.5u 6 12u 0 40u 0)

.control
set num_threads=1
tran 10n 40u 0 10n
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
