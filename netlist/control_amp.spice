* control_amp: A1, pMOS-input folded cascode with resistive load, current-mode gate drive
.subckt control_amp re setpoint gate vm ib vdd vss

* bias reference, ib pulled out by the bias block
xpb ib ib vdd vdd sg13_lv_pmos w=2u l=4u $ 250 nA unit, gm/ID 15, L for matching
xpn nb ib vdd vdd sg13_lv_pmos w=2u l=4u $ one unit into the sink diode
* The sink diode and the folding sinks are 16 um long, each as two 8 um
* segments because the models are fitted up to L = 10 um
xnba nb nb nbb vss sg13_lv_nmos w=1.33u l=8u $ 250 nA, 16 um in all, folding sinks at 1:6
xnbb nbb nb vss vss sg13_lv_nmos w=1.33u l=8u $ segment
xpcb vcn ib vdd vdd sg13_lv_pmos w=2u l=4u $ one unit into the cascode diode
xncb vcn vcn vss vss sg13_lv_nmos w=0.25u l=10u $ weak diode, folding nodes near 0.23 V

* tail and input pair
xpt tail ib vdd vdd sg13_lv_pmos w=16u l=4u ng=8 $ 2 uA, eight units
* re drives the output side, so that a high re pulls the drive node down
xp1 f1 setpoint tail tail sg13_lv_pmos w=64u l=8u ng=8 $ 512 um2 for 1/f and offset
xp2 f2 re tail tail sg13_lv_pmos w=64u l=8u ng=8 $ gm/ID 22 at 1 uA, 22 uS

* folding sinks
xn1a f1 nb n1b vss sg13_lv_nmos w=8u l=8u ng=4 $ 1.5 uA, gm/ID 13, 128 um2 in all for 1/f
xn1b n1b nb vss vss sg13_lv_nmos w=8u l=8u ng=4 $ segment
xn2a f2 nb n2b vss sg13_lv_nmos w=8u l=8u ng=4 $ matches xn1
xn2b n2b nb vss vss sg13_lv_nmos w=8u l=8u ng=4 $ segment

* folded cascode
xnc1 x1 vcn f1 vss sg13_lv_nmos w=4u l=1u $ 0.5 uA, weak inversion, small Vdsat
xnc2 drive vcn f2 vss sg13_lv_nmos w=4u l=1u $ matches xnc1

* plain pMOS mirror load, uncascoded so that the drive node can rise to
* vdd - 0.12 V, where the transconductor sets 60.6 nA at fast_hot
xpl1 x1 x1 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 $ 0.5 uA, gm/ID 18, 128 um2 for 1/f
xpl2 drive x1 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 $ Vdsat 0.12 V, output far above Rl

* load resistor to vm
* Rl in rppd sets K = gm Rl, 27 at its fast_hot minimum (60.6 nA) and 46 at
* slow_cold, rppd because its spread and temperature drift are small
xrl drive vm vss rppd w=0.5u l=190u b=15

* gate drive
* the diode is a replica of M1, so the gate sits wherever M1 needs it, down
* to 0 V at fast_hot, which no amplifier output could reach. Its 6 um finger
* carries about a tenth of M1's current rather than an eighth, which sets
* only the loop gain.
xpd gate drive vdd vdd sg13_lv_pmos w=1u l=4u $ up to 0.6 uA, VSG 0.19 to 0.64 V over corners
xmda gate gate mdb vss sg13_lv_nmos w=6u l=8.66u $ M1 segment at 1:8
xmdb mdb gate mdc vss sg13_lv_nmos w=6u l=8.66u $ M1 segment at 1:8
xmdc mdc gate vss vss sg13_lv_nmos w=6u l=8.66u $ M1 segment at 1:8
.ends control_amp
