* Recovery from 0.2 V up to 0.5 V, ringing out of the band once and back in 6.9 us after the change at 10 us
vout out 0 pwl(0 0.2 10u 0.2 12u 0.5 13u 0.5 14u 0.506 16u 0.506 17.5u 0.5 60u 0.5)

.control
set num_threads=1
tran 10n 70u 0 10n
let out_v = v(out)
let change_at = 10e-6
let change_end = 60e-6
let new_out = 0.5
let band = 2.4e-3
source benches/measures/recovery.ngs
echo measured $&measured
.endc
.end
