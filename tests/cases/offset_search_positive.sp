* Offset search on a comparator model that flips 1.234 mV above vcm
.param step=0 share=0.97 pedestal=0.1e-3 threshold=1.234e-3
vvcm vcm 0 0.625
vtop top 0 pwl(0 {0.625 + pedestal} 1u {0.625 + pedestal} 1.003u {0.625 + pedestal + share * step})
bcomp comp 0 v = 1.2 * u(v(top) - v(vcm) - {threshold})

.control
set num_threads=1
set search_half = 0.6
set search_low = -10e-3
set search_high = 10e-3
set search_count = 14
set search_tstep = 10n
set search_tstop = 2u
set search_read = 1.49u
set search_decide = 1.99u
source benches/measures/offset_search.ngs
echo measured $&measured
.endc
.end
