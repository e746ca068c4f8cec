* Potential settles after the output, both with an overshoot
.param potential_band=15e-3 out_final=0.5 out_band=2.5e-3
vpotential potential 0 pwl(0 0 1e-6 -0.6 1.0e-3 0.03 1.3e-3 0 3e-3 0)
vout out 0 pwl(0 0 0.4e-3 0.5 0.5e-3 0.51 0.6e-3 0.5 3e-3 0.5)
bpotential_miss potential_outside 0 v = abs(v(potential)) - {potential_band}
bout_miss out_outside 0 v = abs(v(out) - {out_final}) - {out_band}

.control
set num_threads=1
tran 1e-6 3e-3 0 1e-6
let potential_miss = v(potential_outside)
let out_miss = v(out_outside)
source benches/measures/settle.ngs
echo measured $&measured
.endc
.end
