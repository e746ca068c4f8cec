* Phase margin measure without a loop gain, with results left over from before
vin in 0 dc 0 ac 1
r1 in p1 1e3
c1 p1 0 1e-9

.control
set num_threads=1
ac dec 20 1 1e9
let loop_db = db(1e3 * v(p1))
let loop_phase = cph(v(p1)) * 180 / pi
let crossover = 1e3
let phase_at_crossover = -90
source benches/measures/phase_margin.ngs
echo measured $&measured
.endc
.end
