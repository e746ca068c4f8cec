* Settle measure without the output miss
vpotential potential 0 pwl(0 -0.6 1e-3 0 2e-3 0)

.control
set num_threads=1
tran 1e-5 2e-3
let potential_miss = abs(v(potential)) - 15e-3
source benches/measures/settle.ngs
echo measured $&measured
.endc
.end
