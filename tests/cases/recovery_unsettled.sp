* Recovery with out drifting 5 mV low by the end of the window
vout out 0 pwl(0 1.2 10u 1.2 20u 0.79 40u 0.79 50u 0.785 70u 0.785)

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
