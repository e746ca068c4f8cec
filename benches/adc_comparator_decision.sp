* adc_comparator decision time with top 46 uV (0.25 LSB) above and below vcm
.param step=0 ahead=0
vdd vdd 0 {vdd}

vvcm vcm_source 0 0.625
rvcm vcm_source vcm 1k

* logic inputs with 3 ns edges through 1 kOhm: sample falls at 1 us, and
* compare is high from 2.5 to 3 us and from 3.5 to 4 us
vsample sample_source 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rsample sample_source sample 1k
vcompare compare_source 0 pwl(0 0 2.5u 0 2.503u {vdd} 3u {vdd} 3.003u 0 3.5u 0 3.503u {vdd} 4u {vdd} 4.003u 0)
rcompare compare_source compare 1k

* the array's 8 pF on top, its bottom plate moved through 1 kOhm by ahead
* for the first decision and by step for the second
vplate plate_source 0 pwl(0 0.625 2u 0.625 2.003u {0.625 + ahead} 3.003u {0.625 + ahead} 3.006u {0.625 + step})
rplate plate_source plate 1k
xarray plate top cap_cmim w=73u l=73u
xwire_top top 0 cparasitic c=50f

xdut top vcm sample compare comp vdd 0 adc_comparator
xwire_comp comp 0 cparasitic c=20f

.control
save top vcm compare comp vdd xdut.top3

* Calibration: the first step gives the plate's share of a step on top, and
* the input before the second compare edge, with step at 0, gives what
* sampling and turn-on left on top.
alterparam ahead = 10e-3
reset
tran 1n 4.1u
let input_v = v(top) - v(vcm)
let ahead_input = -1e9
let rest_input = -1e9
meas tran ahead_input find input_v at=2.49u
meas tran rest_input find input_v at=3.49u
let share = (ahead_input - rest_input) / 10e-3
set rest = "$&rest_input"
set share = "$&share"
let calibrated = 0
let calibrated = ahead_input gt -1e8 and rest_input gt -1e8 and share gt 0.9 and share lt 1.01
set calibrated = "$&calibrated"
destroy all

* each sign after a decision of the other sign at 10 mV
set wrong = 0
if $calibrated eq 1
  foreach sign 1 -1
    let step_v = ($sign * 46e-6 - $rest) / $share
    let ahead_v = -10e-3 * $sign
    alterparam step = $&step_v
    alterparam ahead = $&ahead_v
    reset
    tran 1n 4.1u

    let input_v = v(top) - v(vcm)
    let overdrive = -1e9
    meas tran overdrive find input_v at=3.49u
    let overdrive_uv = overdrive * 1e6
    if abs(overdrive_uv - $sign * 46) lt 2
      echo "overdrive_uv = $&overdrive_uv"
    else
      set wrong = 1
    end

    let edge = v(compare)
    let half = v(vdd)[0] / 2
    let window_end = 3.99e-6
    if $sign gt 0
      let resolving = v(comp)
      let holding = v(xdut.top3)
    else
      let resolving = v(xdut.top3)
      let holding = v(comp)
    end
    source benches/measures/decision.ngs
    if sign_right eq 0
      set wrong = 1
    end
    destroy all
  end
  if $wrong eq 0
    echo "decision_sign_ok = 1"
  else
    echo "decision_sign_ok = 0"
  end
else
  echo "adc_comparator_decision: calibration failed"
end
.endc
.end
