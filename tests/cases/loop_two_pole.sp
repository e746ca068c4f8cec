* Two-pole loop gain for the phase margin measure
.param gain=1000 r1=1e3 c1=1.6e-6 r2=1e3 c2=2e-9
vin in 0 dc 0 ac 1
eamp amp 0 in 0 {gain}
r1 amp p1 {r1}
c1 p1 0 {c1}
ebuffer buffer 0 p1 0 1
r2 buffer p2 {r2}
c2 p2 0 {c2}

.control
set num_threads=1
ac dec 200 1 100e6
let loop = v(p2) / v(in)
source benches/measures/phase_margin.ngs
.endc
.end
