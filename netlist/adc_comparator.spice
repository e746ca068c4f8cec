* adc_comparator: top-plate reset switch, preamplifier and latch
.subckt adc_comparator top vcm sample compare comp vdd vss

* input buffers
xsample_n sample_b sample vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic inverter
xsample_p sample_b sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic inverter
xsampled_n sample_t sample_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic inverter
xsampled_p sample_t sample_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic inverter
xcompare_n compare_b compare vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic inverter
xcompare_p compare_b compare vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic inverter
xcompared_n compare_t compare_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic inverter
xcompared_p compare_t compare_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic inverter

* top-plate reset switch
xreset_n top sample_t vcm vss sg13_lv_nmos w=0.15u l=0.13u $ narrowest for off leakage, 0.2 V to 10 uV in 16 us at slow_cold
xreset_p top sample_b vcm vdd sg13_lv_pmos w=0.15u l=0.13u $ narrowest for off leakage

* When sample falls the preamplifier turns on, its tail falls by 0.36 V and
* its drains by 0.44 V, and the input device's gate takes 22 fC from top
* (2.7 mV on 8 pF). sample_b rises by vdd at the same time and returns it.
xcompensate sample_b top cap_cmim w=3.52u l=3.52u $ 19 fF, leaves under 0.2 mV at every corner

* preamplifier, 7.1 uA while sample is low
xin_top a_top top tail vss sg13_lv_nmos w=64u l=1u ng=8 $ 64 um2 for offset, gm/ID 30, gate 0.21 V above its source
xin_ref a_ref vcm tail vss sg13_lv_nmos w=64u l=1u ng=8 $ matches xin_top
xload_top vdd a_top vss rhigh w=2u l=174u $ 123 kOhm, 0.44 V drop, gain 8.6
xload_ref vdd a_ref vss rhigh w=2u l=174u $ matches xload_top
xtail tail tail_on vss rhigh w=2u l=82u $ 58 kOhm from the pair's source sets the current, tracking the loads
xenable tail_on sample_b vss vss sg13_lv_nmos w=1u l=0.13u $ switch, 5 mV when on

* The outputs are held equal while compare is low and integrate top - vcm
* from compare's rising edge, with a 53 ns time constant, until the latch
* fires.
xintegrate a_top a_ref cap_cmim w=14u l=14u $ 0.3 pF, 38 uV rms of noise over the integration at typical
xequalize a_top compare_t a_ref vdd sg13_lv_pmos w=0.5u l=0.13u $ switch

* latch delay, about two time constants of the preamplifier, from the same
* rhigh and MIM so that it tracks them over the corners
xdelay_on delay_in compare_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ switch
xdelay_r1 delay_in delay_mid vss rhigh w=2u l=146u $ 101 kOhm
xdelay_r2 delay_mid delay vss rhigh w=2u l=146u $ 101 kOhm
xdelay_c delay vss cap_cmim w=24u l=24u $ 0.87 pF, fires 111 ns after compare at typical
xdelay_off delay compare_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ empties xdelay_c when compare falls
xfire_in_n fire_b delay vss vss sg13_lv_nmos w=0.3u l=1u $ long, little current on the slow ramp
xfire_in_p fire_b delay vdd vdd sg13_lv_pmos w=0.6u l=1u $ long, little current on the slow ramp
xfire_n fire fire_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic inverter
xfire_p fire fire_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic inverter

* latch, precharged high while fire is low
xlatch_tail latch_tail fire vss vss sg13_lv_nmos w=2u l=0.13u $ switch
xlatch_in_ref x_ref a_ref latch_tail vss sg13_lv_nmos w=8u l=1u ng=2 $ 8 um2, offset over the preamplifier's gain
xlatch_in_top x_top a_top latch_tail vss sg13_lv_nmos w=8u l=1u ng=2 $ matches xlatch_in_ref
xlatch_n_ref out_ref out_top x_ref vss sg13_lv_nmos w=2u l=0.5u $ 1 um2, regeneration offset
xlatch_n_top out_top out_ref x_top vss sg13_lv_nmos w=2u l=0.5u $ matches xlatch_n_ref
xlatch_p_ref out_ref out_top vdd vdd sg13_lv_pmos w=2u l=0.5u $ 1 um2, regeneration offset
xlatch_p_top out_top out_ref vdd vdd sg13_lv_pmos w=2u l=0.5u $ matches xlatch_p_ref
xreset_out_ref out_ref fire vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge
xreset_out_top out_top fire vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge
xreset_x_ref x_ref fire vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge
xreset_x_top x_top fire vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge

* Output buffer in three stages, with a twin on out_top. A load on comp
* that reached the latch unequally would read as 0.39 mV of offset.
xref1_n ref1 out_ref vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on the latch
xref1_p ref1 out_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small load on the latch
xref2_n ref2 ref1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic inverter
xref2_p ref2 ref1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic inverter
xcomp_n comp ref2 vss vss sg13_lv_nmos w=1u l=0.13u $ drives the logic's input
xcomp_p comp ref2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the logic's input
xtop1_n top1 out_top vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xref1_n
xtop1_p top1 out_top vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xref1_p
xtop2_n top2 top1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xref2_n
xtop2_p top2 top1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xref2_p
xtop3_n top3 top2 vss vss sg13_lv_nmos w=1u l=0.13u $ as xcomp_n
xtop3_p top3 top2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xcomp_p
.ends adc_comparator
