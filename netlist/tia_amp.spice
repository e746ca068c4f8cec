* Transimpedance amplifier A2
.subckt tia_amp sum vref_tia out fb ib high_gain vdd vss

* bias
xbias ib ib vdd vdd sg13_lv_pmos w=1u l=4u $ 250 nA unit, gm/ID 12 for matching
xnfeed nbias ib vdd vdd sg13_lv_pmos w=1u l=4u $ one unit into xnbias
* The fold sinks, their diode and xsink are 26 um long, each as three
* 8.66 um segments because the models are fitted up to L = 10 um
xnbiasa nbias nbias nbiasb vss sg13_lv_nmos w=2.73u l=8.66u $ 250 nA, 26 um in all, L of the fold sinks
xnbiasb nbiasb nbias nbiasc vss sg13_lv_nmos w=2.73u l=8.66u $ segment
xnbiasc nbiasc nbias vss vss sg13_lv_nmos w=2.73u l=8.66u $ segment
xcfeed ncascode ib vdd vdd sg13_lv_pmos w=1u l=4u $ one unit into xcbias
xcbias ncascode ncascode vss vss sg13_lv_nmos w=0.25u l=10u $ weak diode, fold nodes 0.2 V up

* input pair
xtail tail ib vdd vdd sg13_lv_pmos w=2u l=4u ng=2 $ two units, 500 nA
xinsum fold_sum sum tail tail sg13_lv_pmos w=48u l=4u ng=8 $ gm/ID 29 at 250 nA, 192 um2 for 1/f
xinref fold_ref vref_tia tail tail sg13_lv_pmos w=48u l=4u ng=8 $ matches xinsum

* folded cascode
xfoldsuma fold_sum nbias foldsumb vss sg13_lv_nmos w=5.46u l=8.66u ng=2 $ 500 nA, gm/ID 14, 26 um in all for 1/f
xfoldsumb foldsumb nbias foldsumc vss sg13_lv_nmos w=5.46u l=8.66u ng=2 $ segment
xfoldsumc foldsumc nbias vss vss sg13_lv_nmos w=5.46u l=8.66u ng=2 $ segment
xfoldrefa fold_ref nbias foldrefb vss sg13_lv_nmos w=5.46u l=8.66u ng=2 $ matches xfoldsum
xfoldrefb foldrefb nbias foldrefc vss sg13_lv_nmos w=5.46u l=8.66u ng=2 $ segment
xfoldrefc foldrefc nbias vss vss sg13_lv_nmos w=5.46u l=8.66u ng=2 $ segment
xcassum mirror ncascode fold_sum vss sg13_lv_nmos w=4u l=1u $ 250 nA, gm/ID 30
xcasref stage ncascode fold_ref vss sg13_lv_nmos w=4u l=1u $ matches xcassum
xtopsum mirror mirror vdd vdd sg13_lv_pmos w=12u l=8u ng=2 $ 250 nA, gm/ID 21 for 1/f, Vsg near that of xdrive
xtopref stage mirror vdd vdd sg13_lv_pmos w=12u l=8u ng=2 $ matches xtopsum, L for gain

* output stage, on force, which reaches the feedback through the force switches
xdrive force stage vdd vdd sg13_lv_pmos w=60u l=1u ng=6 $ weak inversion, saturated at 0.13 V and 5.5 uA
xsinka force nbias sinkb vss sg13_lv_nmos w=5.46u l=8.66u ng=2 $ 500 nA class-A load, 26 um in all
xsinkb sinkb nbias sinkc vss sg13_lv_nmos w=5.46u l=8.66u ng=2 $ segment
xsinkc sinkc nbias vss vss sg13_lv_nmos w=5.46u l=8.66u ng=2 $ segment

* compensation
xzero stage zero vss rppd w=0.5u l=140u $ 71 kOhm, above 1/gm of xdrive
xcomp zero force cap_cmim w=48.3u l=48.3u $ 3.5 pF, loop unity gain near 0.37 MHz

* feedback from fb, which the top ties to sum: R1 to the junction, then R2
* to the far end, in 3 um x 107 um rhigh halves (322 um2 each) drawn in one
* row, so that the range ratio is set by matching. 2 um halves left the
* ratio's 3 sigma near its limit, since the mirror's gain, which changes
* with the current, adds its own share. R2's halves are 0.1 um longer, to
* centre the ratio under mismatch at 4.
xr1a fb r1_mid vss rhigh w=3u l=107.3u $ R1 half, 50.02 kOhm at typical with heads
xr1b r1_mid junction vss rhigh w=3u l=107.3u $ R1 half
xr2a junction r2_1 vss rhigh w=3u l=107.4u $ R2 half, 50.07 kOhm
xr2b r2_1 r2_2 vss rhigh w=3u l=107.4u $ R2 half
xr2c r2_2 r2_3 vss rhigh w=3u l=107.4u $ R2 half
xr2d r2_3 r2_4 vss rhigh w=3u l=107.4u $ R2 half
xr2e r2_4 r2_5 vss rhigh w=3u l=107.4u $ R2 half
xr2f r2_5 far vss rhigh w=3u l=107.4u $ R2 half
xc1 fb junction cap_cmim w=25.6u l=25.6u $ C1, 1 pF, zero on the R1 pole of sum
xc2 junction far cap_cmim w=44.3u l=44.3u $ C2, 3 pF, from the narrow-range loop at fast_hot

* range switches at out's level, as transmission gates. The force switches
* carry the feedback current from force to the junction (wide range) or the
* far end (narrow range), and the sense switches take out from the same end
* with no DC current, so no on-resistance enters the transfer. Every gate
* and channel current lands on a node that A2 forces, except the off pair at
* the junction in the narrow range.
xforcewiden force wide junction vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 4.1 kOhm at worst, near 0.55 V at slow_cold
xforcewidep force narrow junction vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ carries the top of the range
xforcenarrown force narrow far vss sg13_lv_nmos w=8u l=0.13u ng=2 $ as the wide pair
xforcenarrowp force wide far vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ as the wide pair
xsensewiden out wide junction vss sg13_lv_nmos w=2u l=0.13u ng=2 $ 22 kOhm at worst into 2 pF, pole at 3.6 MHz
xsensewidep out narrow junction vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ pair of xsensewiden
xsensenarrown out narrow far vss sg13_lv_nmos w=2u l=0.13u ng=2 $ as the wide pair
xsensenarrowp out wide far vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ as the wide pair

* range logic: wide is high with high_gain at vss
xwidep wide high_gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ ns edge into four gates, two fingers for a gate contact
xwiden wide high_gain vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ logic inverter
xnarrowp narrow wide vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ ns edge into four gates
xnarrown narrow wide vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ logic inverter
.ends tia_amp
