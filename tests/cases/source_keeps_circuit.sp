* Sourcing each measure keeps the caller's circuit
vsupply supply 0 1.5
rtop supply middle 1e3
rbottom middle 0 2e3

.control
set num_threads=1
foreach measure fit.ngs phase_margin.ngs double_injection.ngs settle.ngs recovery.ngs
  op
  let measured = -1
  source benches/measures/$measure
  echo "measured = $&measured"
  reset
  op
  echo "middle_v = $&v(middle)"
  destroy all
end
.endc
.end
