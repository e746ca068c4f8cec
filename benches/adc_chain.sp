* Whole chain: one conversion of the potentiostat's out at one sensor current and range
.include netlist/nantrode.spice
.include netlist/nantrode_adc.spice
.include benches/cell.spice

* points: 60.6 nA, 1.2235 uA and 4.895 uA in the wide range, then 60.6 nA
* and 1.2235 uA in the narrow range
.param point=1
.param rct={point == 1 || point == 4 ? 9.9e6 : (point == 3 ? 122.6e3 : 490.4e3)}
.param narrow={point >= 4 ? 1 : 0}
.param rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n

* The range is set here for the whole run, as the converter would have
* set it one settling time before. A change through the converter has a
* bench of its own.
vhigh_gain high_gain_src 0 {narrow * vdd}
rhigh_gain high_gain_src high_gain 1k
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
vstart start_src 0 pwl(0 0 3.3u 0 3.305u {vdd} 6.3u {vdd} 6.305u 0)
rstart start_src start 1k
vrequest request_src 0 {narrow * vdd}
rrequest request_src high_gain_req 1k

xadc out vrefl vrefh vcm clk rst_n start high_gain_req
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ range valid done adc_high_gain vdd 0 nantrode_adc
cadc_high_gain adc_high_gain 0 10f
* The chain's own tolerances: a current tolerance of 10 pA, as in the
* settling deck, and ngspice's trtol of 1 for XSPICE decks in place of the
* converter's 7. Under the converter's settings 4 of the 30 mismatch
* samples gave no code (two without an operating point, two with their
* timestep too small), and either change alone left one or more of them.
.options abstol=1e-11 trtol=1
.model adc_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_sar_cosim.vvp"]

.control
save out we s xadc.sample done code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 50n 20u
let potential = (v(we) - v(s) - 0.6) * 1000
let potential_low = vecmin(potential)
let potential_high = vecmax(potential)
echo "potential_error_mv = $&potential_low"
echo "potential_error_mv = $&potential_high"

* code read half a clock after done, against the ideal code of out at the
* sampling instant, when sample falls
let done_at = -1
let sampled_at = -1
meas tran done_at when v(done)=0.6 rise=1
meas tran sampled_at when v(xadc.sample)=0.6 fall=1
if done_at > 0 and sampled_at > 0
  let read_at = done_at + 0.5u
  let code = 0
  let weight = 2048
  foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(code$bit) at=$&read_at
    if level > 0.6
      let code = code + weight
    end
    let weight = weight / 2
  end
  meas tran sampled_out find v(out) at=$&sampled_at
  let ideal = floor(4096 * (sampled_out - 0.25) / 0.75)
  let error = code - ideal
  echo "code = $&code"
  echo "ideal_code = $&ideal"
  echo "code_error_lsb = $&error"
else
  echo "adc_chain: no conversion finished"
end
.endc
.end
