* bias: ibias distribution, vm reference and tracking cascode gate
.subckt bias ibias gate vcas vm ib_a1 ib_a2 vdd vss

* reference and plain mirrors, 250 nA units
xn0 ibias ibias vss vss sg13_lv_nmos w=2u l=4u ng=2 $ gm/ID 22, L for matching
xna1 ib_a1 ibias vss vss sg13_lv_nmos w=2u l=4u ng=2 $ 250 nA to A1
xna2 ib_a2 ibias vss vss sg13_lv_nmos w=2u l=4u ng=2 $ 250 nA to A2

* vm, replica of the gate driver at 545 nA in M1
* one unit in a diode four times the driver's width (68 nA in the driver at
* that point), stiff against the current that Rl returns
xnvm vm ibias vss vss sg13_lv_nmos w=2u l=4u ng=2 $ 250 nA
xpvm vm vm vdd vdd sg13_lv_pmos w=3.68u l=4u ng=4 $ same density as xpd at 545 nA

* tracking cascode gate
* xm3 copies the sense current at 1:8 into the vcas branch. There a 1:8
* replica of MC1 at 32 times its current density sits on a replica of M1
* three times too wide for its current, which therefore runs in triode. M1's
* drain then follows the stack's saturation voltage over the range.
xm3a p3 gate m3b vss sg13_lv_nmos w=6u l=8.66u $ M1 segment at 1:8
xm3b m3b gate m3c vss sg13_lv_nmos w=6u l=8.66u $ M1 segment at 1:8
xm3c m3c gate vss vss sg13_lv_nmos w=6u l=8.66u $ M1 segment at 1:8
xp3 p3 p3 vdd vdd sg13_lv_pmos w=2u l=2u $ up to 612 nA, gm/ID 14
xp4 vcas p3 vdd vdd sg13_lv_pmos w=2u l=2u $ 1:1
xmc5 vcas vcas tri vss sg13_lv_nmos w=0.625u l=4u $ MC1 at 1:8, 32 times its density, gm/ID 11.5
xm4a tri gate m4b vss sg13_lv_nmos w=18u l=8.66u $ M1 segment at 3:8, triode
xm4b m4b gate m4c vss sg13_lv_nmos w=18u l=8.66u $ segment
xm4c m4c gate vss vss sg13_lv_nmos w=18u l=8.66u $ segment
.ends bias
