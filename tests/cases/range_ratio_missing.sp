* Range ratio measure without the wide output
rload 1 0 1e3

.control
set num_threads=1
op
compose wide_current values 1e-7 1e-6 4e-6
let narrow_slope = 0.4
source benches/measures/range_ratio.ngs
echo measured $&measured
.endc
.end
