* nantrode_adc: converter top, wiring only
* The SAR runs in d_cosim as the model adc_sar_logic, which the deck defines,
* because its compiled logic lies under the project's root. Bridges take the
* logic's levels at half the supply and give it edges of 3 ns. sample and
* track come out of the logic inverted and through inverting bridges, so
* that the operating point, taken before the logic's first event, has the
* array tracking vin and the top plate at vcm.
.subckt nantrode_adc out vrefl vrefh vcm clk rst_n start high_gain_req
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ range valid done high_gain vdd vss
xdac out vin top vrefh vrefl track seg0 seg1 seg2 seg3 seg4 seg5 seg6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 vdd vss adc_dac
xcomparator top vcm sample compare comp vdd vss adc_comparator

ain [clk rst_n start high_gain_req comp] [clk_d rst_n_d start_d high_gain_req_d comp_d] adc_logic_in
asar [clk_d rst_n_d start_d high_gain_req_d comp_d]
+ [sample_n_d track_n_d compare_d seg6_d seg5_d seg4_d seg3_d seg2_d seg1_d seg0_d
+ bit8_d bit7_d bit6_d bit5_d bit4_d bit3_d bit2_d bit1_d bit0_d
+ code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ range_d valid_d done_d high_gain_d] adc_sar_logic
asample [sample_n_d track_n_d] [sample track] adc_logic_inverted
aout [compare_d seg6_d seg5_d seg4_d seg3_d seg2_d seg1_d seg0_d
+ bit8_d bit7_d bit6_d bit5_d bit4_d bit3_d bit2_d bit1_d bit0_d
+ code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ range_d valid_d done_d high_gain_d]
+ [compare seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ range valid done high_gain] adc_logic_out
.model adc_logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model adc_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n
.model adc_logic_inverted dac_bridge out_low={vdd} out_high=0 t_rise=3n t_fall=3n
.ends nantrode_adc
