* Line-fit measure without its output vector
rload 1 0 1e3

.control
set num_threads=1
op
compose isens values 1e-7 2e-7 3e-7
source benches/measures/line_fit.ngs
echo measured $&measured
.endc
.end
