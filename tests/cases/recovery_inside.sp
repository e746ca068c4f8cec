* Recovery of an out that never leaves the band after the change at 10 us
vout out 0 pwl(0 1.2 5u 1.2 6u 0.79 30u 0.791 60u 0.79)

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
