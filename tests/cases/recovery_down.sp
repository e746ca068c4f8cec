* Recovery from the rail at 1.2 V down to 0.79 V: in the band, out below it, and in for good 11.52 us after the change at 10 us
* The glitch before the change must not count.
vout out 0 pwl(0 1.2 4u 1.2 5u 0.79 6u 1.2 10u 1.2 14u 1.2 18u 0.78 20u 0.78 22u 0.79 60u 0.79)

.control
set num_threads=1
tran 10n 70u 0 10n
let out_v = v(out)
let change_at = 10e-6
let change_end = 60e-6
let new_out = 0.79
let band = 2.4e-3
source benches/measures/recovery.ngs
echo measured $&measured
.endc
.end
