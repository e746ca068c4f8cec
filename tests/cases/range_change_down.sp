* Range change down from 0.7 V to 0.4 V, 15 mV under and settling 5 us after the change
* Everything after the end of the window must not count.
vout out 0 pwl(0 0.7 10u 0.7 11u 0.385 13.74u 0.385 15.24u 0.4 32u 0.4 33u 0.75 40u 0.75)
vsum sum 0 pwl(0 0.9 10u 0.9 10.5u 0.91 11.5u 0.87 14u 0.9 32u 0.9 33u 1.2 40u 1.2)
vpotential potential 0 pwl(0 0 10u 0 10.5u 3 11u -8 12u 0 32u 0 33u 50 40u 50)

.control
set num_threads=1
tran 10n 40u 0 10n
let out_v = v(out)
let sum_v = v(sum)
let potential_mv = v(potential)
let change_at = 10e-6
let change_end = 30e-6
let old_out = 0.7
let new_out = 0.4
let band = 2.4e-3
source benches/measures/range_change.ngs
echo measured $&measured
.endc
.end
