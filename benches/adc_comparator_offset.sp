* adc_comparator offset: top - vcm at which comp flips, by bisection
.param step=0
vdd vdd 0 {vdd}

vvcm vcm_source 0 0.625
rvcm vcm_source vcm 1k

* logic inputs with 3 ns edges through 1 kOhm: sample falls at 0.5 us, and
* compare is high from 1.5 to 2 us
vsample sample_source 0 pwl(0 {vdd} 0.5u {vdd} 0.503u 0)
rsample sample_source sample 1k
vcompare compare_source 0 pwl(0 0 1.5u 0 1.503u {vdd} 2u {vdd} 2.003u 0)
rcompare compare_source compare 1k

* the array's 8 pF on top, its bottom plate moved by step through 1 kOhm
vplate plate_source 0 pwl(0 0.625 1u 0.625 1.003u {0.625 + step})
rplate plate_source plate 1k
xarray plate top cap_cmim w=73u l=73u
xwire_top top 0 cparasitic c=50f

xdut top vcm sample compare comp vdd 0 adc_comparator
xwire_comp comp 0 cparasitic c=20f

.control
save top vcm comp vdd

* 14 halvings of +-10 mV leave a bracket of 1.2 uV
op
let half_v = v(vdd) / 2
set search_half = "$&half_v"
destroy all
set search_low = -10e-3
set search_high = 10e-3
set search_count = 14
set search_tstep = 2n
set search_tstop = 2u
set search_read = 1.49u
set search_decide = 1.99u
source benches/measures/offset_search.ngs
if measured eq 0
  echo "adc_comparator_offset: no flip between the ends of the search"
end
.endc
.end
