* Copy shift measure without the ce misses
rtie tie 0 1k
.control
op
let errors = vector(2)
let errors[1] = 0.05
source benches/measures/copy_shift.ngs
echo measured $&measured
.endc
.end
