* Nantrode range change at 1 uA, figures by direction and columns for the plot
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=600k rcnt=20k high_gain_v=0
vdd vdd 0 {vdd}
ibias vdd ibias 250n

* high_gain from a logic output with 5 ns edges behind 1 kOhm; the operating
* points take the dc value instead
vhigh_gain high_gain_src 0 dc {high_gain_v} pulse(0 {vdd} 20u 5n 5n 50u 200u)
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

.control
save we s out vdd sum

* settled out in each range
op
let settled = v(out)
set wide_value = "$&settled"
let vdd_v = v(vdd)
alterparam high_gain_v = $&vdd_v
reset
op
let settled = v(out)
set narrow_value = "$&settled"
destroy all
alterparam high_gain_v = 0
reset

* Steps of at most 20 ns: against 5 ns at typical, settling read the same
* to 0.01 us and out's excursion up to 1.4 % larger, at a third of the cost.
tran 5n 121u 0 20n
let potential_mv = (v(we) - v(s) - 0.6) * 1000
let sum_v = v(sum)
let out_v = v(out)
let time_us = time * 1e6

* the band is 0.5 % of the nominal 0.4834 V full scale
let band = 0.005 * 100e3 * (4.895e-6 - 60.6e-9)
foreach change 0 1
  if $change eq 0
    set way = to_narrow
    let change_at = 20e-6
    let change_end = 70e-6
    let old_out = $wide_value
    let new_out = $narrow_value
  else
    set way = to_wide
    let change_at = 70e-6
    let change_end = 120e-6
    let old_out = $narrow_value
    let new_out = $wide_value
  end
  source benches/measures/range_change.ngs
  if measured eq 1
    echo "settle_us_$way = $&settle"
    echo "potential_error_mv_$way = $&potential"
    echo "sum_excursion_mv_$way = $&sum_excursion"
    echo "out_excursion_mv_$way = $&out_excursion"
    echo "out_before_v_$way = $&old_out"
    echo "out_after_v_$way = $&new_out"
  else
    echo "range_change: no figures for change $change"
  end
end

* columns for the datasheet plot, on a plot whose scale is the time in us
set run_plot = $curplot
setplot new
let time_us = {$run_plot}.time_us
let out_v = {$run_plot}.out_v
let sum_v = {$run_plot}.sum_v
let potential_mv = {$run_plot}.potential_mv
setscale time_us
set wr_singlescale
set wr_vecnames
wrdata range_change out_v sum_v potential_mv
.endc
.end
