* control_amp: A1, pMOS-input folded cascode with resistive load, current-mode gate drive
.subckt control_amp re setpoint gate vm ib vdd vss

* bias reference
* ib is pulled out by the bias block, 250 nA
xpb ib ib vdd vdd sg13_lv_pmos w=2u l=4u
xpn nb ib vdd vdd sg13_lv_pmos w=2u l=4u
xnb nb nb vss vss sg13_lv_nmos w=1u l=4u
xpcb vcn ib vdd vdd sg13_lv_pmos w=2u l=4u
xncb vcn vcn vss vss sg13_lv_nmos w=0.25u l=10u

* tail and input pair
* 2 uA tail, eight 250 nA units
xpt tail ib vdd vdd sg13_lv_pmos w=16u l=4u ng=8
* 128 um2 each keeps the offset near 1 mV sigma, deep weak inversion for gm
* re drives the output side so that a high re pulls the drive node down
xp1 f1 setpoint tail tail sg13_lv_pmos w=32u l=4u ng=4
xp2 f2 re tail tail sg13_lv_pmos w=32u l=4u ng=4

* folding sinks, 1.5 uA each
xn1 f1 nb vss vss sg13_lv_nmos w=6u l=4u ng=6
xn2 f2 nb vss vss sg13_lv_nmos w=6u l=4u ng=6

* folded cascode, 0.5 uA each side
xnc1 x1 vcn f1 vss sg13_lv_nmos w=4u l=1u
xnc2 drive vcn f2 vss sg13_lv_nmos w=4u l=1u

* plain pMOS mirror load, uncascoded so that the drive node can rise to
* vdd - 0.12 V, where the transconductor sets 60.6 nA at fast_hot. Its
* 70 MOhm output resistance is far above Rl. gm/ID 17 for a low Vdsat.
xpl1 x1 x1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xpl2 drive x1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2

* load resistor to vm
* Rl in rppd sets K = gm Rl, 31 at its fast_hot minimum and 44 at
* slow_cold, rppd because its spread and temperature drift are small
xrl drive vm vss rppd w=0.5u l=190u b=15

* gate drive
* the diode is a 1:8 replica of M1, so the gate sits wherever M1 needs it,
* down to 0 V at fast_hot, which no amplifier output could reach
xpd gate drive vdd vdd sg13_lv_pmos w=1u l=4u
xmda gate gate mdb vss sg13_lv_nmos w=4.5u l=8.66u
xmdb mdb gate mdc vss sg13_lv_nmos w=4.5u l=8.66u
xmdc mdc gate vss vss sg13_lv_nmos w=4.5u l=8.66u
.ends control_amp
