* Top-plate droop over a 13 us hold on the array's 8 pF, comparator idle
vdd vdd 0 {vdd}

vvcm vcm_source 0 0.625
rvcm vcm_source vcm 1k

* sample falls at 1 us with a 3 ns edge through 1 kOhm, compare stays low
vsample sample_source 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rsample sample_source sample 1k
vcompare compare 0 0

* the array's 8 pF on top, its bottom plate held through 1 kOhm
vplate plate_source 0 0.625
rplate plate_source plate 1k
xarray plate top cap_cmim w=73u l=73u
xwire_top top 0 cparasitic c=50f

xdut top vcm sample compare comp vdd 0 adc_comparator
xwire_comp comp 0 cparasitic c=20f

.control
save top vcm vdd

* The hold starts 0.5 us after sample falls, once the preamplifier has
* turned on, and lasts a conversion's 13 us.
tran 10n 14.6u
let held = v(top)
let hold_start = 1.5e-6
let hold_end = 14.5e-6
let lsb = 0.75 / 4096
source benches/measures/droop.ngs
if measured eq 1
  let input_v = v(top) - v(vcm)
  let pedestal = -1e9
  meas tran pedestal find input_v at=1.5u
  let pedestal_uv = pedestal * 1e6
  if pedestal gt -1e8
    echo "pedestal_uv = $&pedestal_uv"
  end
else
  echo "adc_droop: no droop measured"
end
.endc
.end
