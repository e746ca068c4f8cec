* Double injection without the load current, with a loop gain left over from before
vin in 0 dc 0 ac 1
r1 in p1 1e3
c1 p1 0 1e-9

.control
set num_threads=1
ac dec 20 1 1e9
let loop = 1e3 * v(p1)
let driver_v = v(in)
let load_v = v(p1)
let driver_i = v(p1)
source benches/measures/double_injection.ngs
echo measured $&measured
source benches/measures/phase_margin.ngs
echo measured $&measured
.endc
.end
