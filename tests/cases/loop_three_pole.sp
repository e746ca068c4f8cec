* Three-pole loop gain whose phase passes -180 degrees below crossover
.param gain=1000 r1=1e3 c1=1.6e-6 r2=1e3 c2=5e-9 r3=1e3 c3=5e-9
vin in 0 dc 0 ac 1
eamp amp 0 in 0 {gain}
r1 amp p1 {r1}
c1 p1 0 {c1}
ebuffer1 buffer1 0 p1 0 1
r2 buffer1 p2 {r2}
c2 p2 0 {c2}
ebuffer2 buffer2 0 p2 0 1
r3 buffer2 p3 {r3}
c3 p3 0 {c3}

.control
set num_threads=1
ac dec 200 1 100e6
let loop = v(p3) / v(in)
source benches/measures/phase_margin.ngs
.endc
.end
