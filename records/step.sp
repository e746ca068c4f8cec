* Nantrode step response: Rct switched between 9.9 MOhm and 122.6 kOhm
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=9.9e6 rcnt=20k
.param closed_before=0 closed_after=1
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain at vss (wide range), from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

* bench switch across the cell, outside the IP: 124.14 kOhm in parallel with
* 9.9 MOhm gives the range's 122.6 kOhm
rstep we step_mid 124.14k
sstep step_mid s step_control 0 step_switch
.model step_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13
vstep step_control 0 pwl(0 {closed_before} 100u {closed_before} 100.1u {closed_after})

.save we s out vwe#branch vdd

.control
* nominal full scale (100 kOhm over the range) and its 0.5 % band
let band = 0.005 * 100e3 * (4.895e-6 - 60.6e-9)
let vdd_v = 0

* the switch closes for the step up in current and opens for the step down.
* ngspice's if compares numbers only, so the way is a number.
foreach after 1 0
  if $after eq 1
    set way = up
    set before = 0
  else
    set way = down
    set before = 1
  end

  * final value from the operating point with the switch already moved
  alterparam closed_before = $after
  alterparam closed_after = $after
  reset
  op
  let out_final = v(out)
  set out_final = "$&out_final"
  destroy all
  alterparam closed_before = $before
  reset

  tran 0.1u 3.1m 0 0.5u
  let t_us = (time - 100u) * 1e6
  let out_v = v(out)
  let error_mv = (v(we) - v(s) - 0.6) * 1000
  let sensor_ua = -i(vwe) * 1e6
  let out_start = out_v[0]
  let vdd_v = v(vdd)[0]

  * figures after the step
  meas tran out_high max v(out) from=100u to=3.1m
  meas tran out_low min v(out) from=100u to=3.1m
  meas tran error_high max error_mv from=100u to=3.1m
  meas tran error_low min error_mv from=100u to=3.1m
  let last = length(out_v) - 1
  let out_miss = abs(out_v - $out_final) - band
  let measured = out_miss[last] lt 0 and abs($out_final - out_start) gt 0.1
  if measured eq 1
    if $after eq 1
      let peak = out_high
      let overshoot_pct = 100 * (out_high - $out_final) / ($out_final - out_start)
    else
      let peak = out_low
      let overshoot_pct = 100 * ($out_final - out_low) / (out_start - $out_final)
    end
    let error_worst = error_high
    if abs(error_low) gt abs(error_high)
      let error_worst = error_low
    end
    let headroom_mv = (vdd_v - out_high) * 1000
    meas tran out_in when out_miss=0 cross=LAST
    let settle_us = (out_in - 100u) * 1e6
    echo "out_start_v_$way = $&out_start"
    echo "out_final_v_$way = $out_final"
    echo "out_peak_v_$way = $&peak"
    echo "overshoot_pct_$way = $&overshoot_pct"
    echo "settle_us_$way = $&settle_us"
    echo "potential_error_mv_$way = $&error_worst"
    echo "headroom_mv_$way = $&headroom_mv"

    * columns for the datasheet plot, on a plot whose scale is the time
    set run_plot = $curplot
    setplot new
    let time_us = {$run_plot}.t_us
    let out_v = {$run_plot}.out_v
    let error_mv = {$run_plot}.error_mv
    let sensor_ua = {$run_plot}.sensor_ua
    setscale time_us
    set wr_singlescale
    set wr_vecnames
    wrdata step_$way out_v error_mv sensor_ua
  else
    echo "step: out did not settle within the band after the step $way"
  end
  destroy all
end
echo "vdd_v = $&vdd_v"
.endc
.end
