* Converter code error: one conversion of a DC input from a source behind 2 pF
.include netlist/nantrode_adc.spice
.param vin_level=0.5
vdd vdd 0 {vdd}

* references and the comparator's common mode through 1 kOhm
vrefh_src vrefh_src 0 1.0
rrefh vrefh_src vrefh 1k
vrefl_src vrefl_src 0 0.25
rrefl vrefl_src vrefl 1k
vcm_src vcm_src 0 0.625
rcm vcm_src vcm 1k

* clock, reset and start with 5 ns edges through 1 kOhm
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 0.7u 0 0.705u {vdd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 3.3u 0 3.305u {vdd} 6.3u {vdd} 6.305u 0)
rstart start_src start 1k
vrequest request_src 0 0
rrequest request_src high_gain_req 1k

* the input as A2 gives it: a source behind its 2 pF load
vin in_src 0 {vin_level}
rin in_src out 100
cload out 0 2p

xadc out vrefl vrefh vcm clk rst_n start high_gain_req
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ range valid done high_gain vdd 0 nantrode_adc
.model adc_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_sar_cosim.vvp"]

.control
save in_src vdd vrefh vrefl vcm vdd#branch vrefh_src#branch vrefl_src#branch vcm_src#branch done code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 50n 20u
let done_at = -1
meas tran done_at when v(done)=0.6 rise=1
if done_at > 0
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
  meas tran input find v(in_src) at=$&read_at
  let ideal = floor(4096 * (input - 0.25) / 0.75)
  let error = code - ideal
  echo "code = $&code"
  echo "code_error_lsb = $&error"
else
  echo "adc_code: no conversion finished"
end

* Analog power at 2 kS/s: the power into the supply and reference pins while
* the array tracks (1 to 3 us), and one conversion's energy above it (3 to
* 19.5 us, start to the array back on vin)
let pins = -(v(vdd) * vdd#branch + v(vrefh) * vrefh_src#branch + v(vrefl) * vrefl_src#branch + v(vcm) * vcm_src#branch)
let idle = -1
let spent = -1
meas tran idle avg pins from=1u to=3u
meas tran spent integ pins from=3u to=19.5u
if idle > -1 and spent > -1
  let conversion = spent - idle * 16.5u
  let power = (idle + conversion * 2000) * 1e6
  let energy = conversion * 1e12
  echo "conversion_pj = $&energy"
  echo "analog_power_uw = $&power"
else
  echo "adc_code: no power figure"
end
.endc
.end
