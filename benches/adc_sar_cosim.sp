* Nantrode adc_sar in d_cosim with Icarus, three conversions against a behavioural array
* make sar_cosim builds the logic and runs this deck from the project's root

.options noinit
.param vdd=1.2 vrefl=0.25 vrefh=1.0 lsb={(vrefh - vrefl) / 4096}
.param vin1={vrefl + 1000.5 * lsb} vin2={vrefl + 2048.5 * lsb} vin3={vrefl + 3583.5 * lsb}

* clock 1 MHz, reset released at 2.2 us, three starts 40 us apart
vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.205u {vdd})
vstart start 0 pulse(0 {vdd} 10.3u 5n 5n 3u 40u)
vrequest high_gain_req 0 0

* input steps while the array tracks
vin vin 0 pwl(0 {vin1} 30u {vin1} 30.1u {vin2} 70u {vin2} 70.1u {vin3})

* logic in, at half the supply
aadc [clk rst_n start high_gain_req comp] [clk_d rst_n_d start_d high_gain_req_d comp_d] in_bridge
.model in_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}

asar [clk_d rst_n_d start_d high_gain_req_d comp_d]
+ [sample_n_d track_n_d compare_d seg6_d seg5_d seg4_d seg3_d seg2_d seg1_d seg0_d
+ bit8_d bit7_d bit6_d bit5_d bit4_d bit3_d bit2_d bit1_d bit0_d
+ code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ range_d valid_d done_d high_gain_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["build/logic/adc_sar_cosim.vvp"]

* logic out, 3 ns edges, with sample and track inverted by the logic and again here
asample [sample_n_d track_n_d] [sample track] inverted_bridge
adac [compare_d seg6_d seg5_d seg4_d seg3_d seg2_d seg1_d seg0_d
+ bit8_d bit7_d bit6_d bit5_d bit4_d bit3_d bit2_d bit1_d bit0_d
+ code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d]
+ [compare seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n
.model inverted_bridge dac_bridge out_low={vdd} out_high=0 t_rise=3n t_fall=3n

* sampled input: the top-plate switch opens when sample falls
ssample vin held sample 0 sampler
.model sampler sw vt={vdd / 2} vh=0.1 ron=1k roff=1e12
chold held 0 1p

* array: plates at vin while tracking, else at vrefh where the control is 1
bdac dac 0 v = v(track) > {vdd / 2} ? v(vin) : {vrefl} + {lsb} / {vdd} * (
+ 512 * (v(seg0) + v(seg1) + v(seg2) + v(seg3) + v(seg4) + v(seg5) + v(seg6))
+ + 256 * v(bit8) + 128 * v(bit7) + 64 * v(bit6) + 32 * v(bit5) + 16 * v(bit4)
+ + 8 * v(bit3) + 4 * v(bit2) + 2 * v(bit1) + v(bit0))

* comparator: decides while compare is high and holds its answer while low
bdecide decision 0 v = v(dac) > v(held) ? {vdd} : 0
slatch decision comp compare 0 sampler
ccomp comp 0 100f
rcomp comp 0 1e12

* code as a number
bcode code 0 v = (2048 * v(code11) + 1024 * v(code10) + 512 * v(code9) + 256 * v(code8)
+ + 128 * v(code7) + 64 * v(code6) + 32 * v(code5) + 16 * v(code4)
+ + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / {vdd}

.control
save done code
tran 10n 125u
* a failed meas keeps its old value, so each starts from -1
foreach conversion 1 2 3
  let done_at = -1
  meas tran done_at when v(done)=0.6 rise=$conversion
  let code_value = -1
  if done_at > 0
    let read_at = done_at + 0.5u
    meas tran code_value find v(code) at=$&read_at
  end
  if code_value >= 0
    let code_rounded = floor(code_value + 0.5)
    echo "code = $&code_rounded"
  else
    echo "adc_sar_cosim: no code for conversion $conversion"
  end
end
.endc
.end
