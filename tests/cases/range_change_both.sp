* Both range changes in one run as the bench makes them, up at 10 us and back down at 40 us
vout out 0 pwl(0 0.4 10u 0.4 11u 0.71 12u 0.71 12.5u 0.695 12.74u 0.695 13.24u 0.7 40u 0.7 41u 0.385 43.74u 0.385 45.24u 0.4 71u 0.4)
vsum sum 0 pwl(0 0.9 10u 0.9 10.5u 0.95 11.5u 0.88 14u 0.9 40u 0.9 40.5u 0.91 41.5u 0.87 44u 0.9 71u 0.9)
vpotential potential 0 pwl(0 0 10u 0 10.5u 6 11u -4 12u 0 40u 0 40.5u 3 41u -8 42u 0 71u 0)

.control
set num_threads=1
tran 10n 71u 0 10n
let out_v = v(out)
let sum_v = v(sum)
let potential_mv = v(potential)
let band = 2.4e-3
foreach change 0 1
  if $change eq 0
    let change_at = 10e-6
    let change_end = 40e-6
    let old_out = 0.4
    let new_out = 0.7
  else
    let change_at = 40e-6
    let change_end = 70e-6
    let old_out = 0.7
    let new_out = 0.4
  end
  source benches/measures/range_change.ngs
  echo measured $&measured
end
.endc
.end
