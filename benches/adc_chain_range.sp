* Whole chain through range changes: a start 1 us after the converter changes the range, both ways
.include netlist/nantrode.spice
.include netlist/nantrode_adc.spice
.include benches/cell.spice
.param rct=490.4k rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n

* high_gain comes from the converter's logic through 1 kOhm
rhigh_gain adc_high_gain high_gain 1k
.include benches/fixture.spice

* converter references and logic inputs through 1 kOhm, edges of 5 ns
vrefh_src vrefh_src 0 1.0
rrefh vrefh_src vrefh 1k
vrefl_src vrefl_src 0 0.25
rrefl vrefl_src vrefl 1k
vcm_src vcm_src 0 0.625
rcm vcm_src vcm 1k
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 2.2u 0 2.205u {vdd})
rrst rst_src rst_n 1k

* The logic applies a request on the second clock edge after done, 22.5 us
* and 41.5 us here, and each start follows the change by 1 us.
vstart start_src 0 pwl(0 0 5.3u 0 5.305u {vdd} 8.3u {vdd} 8.305u 0
+ 23.505u 0 23.51u {vdd} 26.5u {vdd} 26.505u 0 42.505u 0 42.51u {vdd} 45.5u {vdd} 45.505u 0)
rstart start_src start 1k
vrequest request_src 0 pwl(0 0 10u 0 10.005u {vdd} 30u {vdd} 30.005u 0)
rrequest request_src high_gain_req 1k

xadc out vrefl vrefh vcm clk rst_n start high_gain_req
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ range valid done adc_high_gain vdd 0 nantrode_adc
.model adc_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_sar_cosim.vvp"]

.control
save we s high_gain start done valid range
tran 10n 60u
let potential = (v(we) - v(s) - 0.6) * 1000
let potential_low = vecmin(potential)
let potential_high = vecmax(potential)
echo "potential_error_mv = $&potential_low"
echo "potential_error_mv = $&potential_high"

* each change, the start after it, and the flags of that conversion half a
* clock after its done
foreach change 1 2
  let changed_at = -1
  let started_at = -1
  let done_at = -1
  meas tran changed_at when v(high_gain)=0.6 cross=$change
  let from = changed_at
  if changed_at > 0
    meas tran started_at when v(start)=0.6 rise=1 from=$&from
    meas tran done_at when v(done)=0.6 rise=1 from=$&from
  end
  if changed_at > 0 and started_at > 0 and done_at > 0
    let read_at = done_at + 0.5u
    meas tran valid_level find v(valid) at=$&read_at
    meas tran range_level find v(range) at=$&read_at
    let delay = (started_at - changed_at) * 1e6
    let flagged_valid = valid_level > 0.6
    let narrow_range = range_level > 0.6
    echo "start_after_change_us = $&delay"
    echo "valid_after_change = $&flagged_valid"
    echo "range_after_change = $&narrow_range"
  else
    echo "adc_chain_range: change $change, or the conversion after it, not found"
  end
end
.endc
.end
