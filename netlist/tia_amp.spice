* Transimpedance amplifier A2
.subckt tia_amp sum vref_tia out fb ib vdd vss

* bias
xbias ib ib vdd vdd sg13_lv_pmos w=1u l=4u $ 250 nA unit, gm/ID 12 for matching
xnfeed nbias ib vdd vdd sg13_lv_pmos w=1u l=4u $ one unit into xnbias
xnbias nbias nbias vss vss sg13_lv_nmos w=1.67u l=10u $ 250 nA, L of the fold sinks
xcfeed ncascode ib vdd vdd sg13_lv_pmos w=1u l=4u $ one unit into xcbias
xcbias ncascode ncascode vss vss sg13_lv_nmos w=0.25u l=10u $ weak diode, fold nodes 0.2 V up

* input pair
xtail tail ib vdd vdd sg13_lv_pmos w=2u l=4u ng=2 $ two units, 500 nA
xinsum fold_sum sum tail tail sg13_lv_pmos w=20u l=2u ng=4 $ gm/ID 29 at 250 nA, area for 1/f
xinref fold_ref vref_tia tail tail sg13_lv_pmos w=20u l=2u ng=4 $ matches xinsum

* folded cascode
xfoldsum fold_sum nbias vss vss sg13_lv_nmos w=3.33u l=10u ng=2 $ 500 nA, gm/ID 16 keeps noise low
xfoldref fold_ref nbias vss vss sg13_lv_nmos w=3.33u l=10u ng=2 $ matches xfoldsum
xcassum mirror ncascode fold_sum vss sg13_lv_nmos w=4u l=1u $ 250 nA, gm/ID 30
xcasref stage ncascode fold_ref vss sg13_lv_nmos w=4u l=1u $ matches xcassum
xtopsum mirror mirror vdd vdd sg13_lv_pmos w=12u l=4u ng=2 $ 250 nA, Vsg near that of xdrive
xtopref stage mirror vdd vdd sg13_lv_pmos w=12u l=4u ng=2 $ matches xtopsum, L for gain

* output stage
xdrive out stage vdd vdd sg13_lv_pmos w=60u l=1u ng=6 $ weak inversion, saturated at 0.13 V and 5.5 uA
xsink out nbias vss vss sg13_lv_nmos w=3.33u l=10u ng=2 $ 500 nA class-A load

* compensation
xzero stage zero vss rppd w=0.5u l=140u $ 71 kOhm, above 1/gm of xdrive
xcomp zero out cap_cmim w=40.8u l=40.8u $ 2.5 pF, loop unity gain near 0.5 MHz

* feedback, from fb, which the top ties to out
xrf fb sum vss rhigh w=1u l=67.54u $ 100.0 kOhm at typical with heads
xcf sum fb cap_cmim w=25.6u l=25.6u $ 1 pF, zero on the Rf pole of sum
.ends tia_amp
