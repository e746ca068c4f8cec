* Recovery with the window ending at the last time point
* ngspice's meas finds no value at the last time point, so change_end is out of
* its reach here.
vout out 0 pwl(0 1.2 10u 1.2 20u 0.79 60u 0.79)

.control
set num_threads=1
tran 10n 60u 0 10n
let out_v = v(out)
let change_at = 10e-6
let change_end = 60e-6
let new_out = 0.79
let band = 2.4e-3
source benches/measures/recovery.ngs
echo measured $&measured
.endc
.end
