* Whole chain through a range change: a start 1 us after the converter changes the range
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
vrst rst_src 0 pwl(0 0 0.7u 0 0.705u {vdd})
rrst rst_src rst_n 1k

* Way 1 changes wide to narrow, way 2 narrow to wide after the logic has
* gone narrow from reset. The logic applies a request 2.5 us after it
* arrives while idle (5.5 us and 8.5 us here), and the start follows the
* change by 1 us.
.param way=1
.param request_at={way == 1 ? 3u : 6u}
.param start_at={way == 1 ? 6.505u : 9.505u}
.param request_from={way == 1 ? 0 : 1}
vrequest request_src 0 pwl(0 {request_from * vdd} {request_at} {request_from * vdd}
+ {request_at + 5n} {(1 - request_from) * vdd})
rrequest request_src high_gain_req 1k
vstart start_src 0 pwl(0 0 {start_at} 0 {start_at + 5n} {vdd} {start_at + 3u} {vdd} {start_at + 3.005u} 0)
rstart start_src start 1k

xadc out vrefl vrefh vcm clk rst_n start high_gain_req
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ range valid done adc_high_gain vdd 0 nantrode_adc
.model adc_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_sar_cosim.vvp"]

.control
save we s high_gain start done valid range
tran 50n 27u
let potential = (v(we) - v(s) - 0.6) * 1000
let potential_low = vecmin(potential)
let potential_high = vecmax(potential)
echo "potential_error_mv = $&potential_low"
echo "potential_error_mv = $&potential_high"

* the last change, the start after it, and the flags of that conversion
* half a clock after its done
let changed_at = -1
let started_at = -1
let done_at = -1
meas tran changed_at when v(high_gain)=0.6 cross=last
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
  let flagged_valid = 0
  let narrow_range = 0
  if valid_level > 0.6
    let flagged_valid = 1
  end
  if range_level > 0.6
    let narrow_range = 1
  end
  echo "start_after_change_us = $&delay"
  echo "valid_after_change = $&flagged_valid"
  echo "range_after_change = $&narrow_range"
else
  echo "adc_chain_range: the change, or the conversion after it, not found"
end
.endc
.end
