* Loop gain that stays below 0 dB, with a crossover left over from before
.param gain=0.5 r1=1e3 c1=1.6e-6
vin in 0 dc 0 ac 1
eamp amp 0 in 0 {gain}
r1 amp p1 {r1}
c1 p1 0 {c1}

.control
set num_threads=1
ac dec 200 1 100e6
let loop = v(p1) / v(in)
let crossover = 1e3
let phase_at_crossover = -90
source benches/measures/phase_margin.ngs
echo measured $&measured
.endc
.end
