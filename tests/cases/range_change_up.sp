* Range change up from 0.4 V to 0.7 V, ringing 10 mV over and settling 3 us after the change
* The glitches before the change must not count.
vout out 0 pwl(0 0.4 10u 0.4 11u 0.71 12u 0.71 12.5u 0.695 12.74u 0.695 13.24u 0.7 40u 0.7)
vsum sum 0 pwl(0 0.8 2u 0.96 5u 0.9 10u 0.9 10.5u 0.95 11.5u 0.88 14u 0.9 40u 0.9)
vpotential potential 0 pwl(0 0 2u -20 4u 0 10u 0 10.5u 6 11u -4 12u 0 40u 0)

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
