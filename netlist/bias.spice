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
* replica of MC1 at 22 times its current density sits on a replica of M1
* three times too wide for its current, which therefore runs in triode. M1's
* drain then follows the stack's saturation voltage over the range. xm3
* keeps M1's 12 um fingers and scales by length, because a narrower finger
* carries less current per width and would set a ratio near 1:10.
xm3a p3 gate m31 vss sg13_lv_nmos w=12u l=8.66u $ one M1 finger at twice its length, 1:8
xm3b m31 gate m32 vss sg13_lv_nmos w=12u l=8.66u $ segment
xm3c m32 gate m33 vss sg13_lv_nmos w=12u l=8.66u $ segment
xm3d m33 gate m34 vss sg13_lv_nmos w=12u l=8.66u $ segment
xm3e m34 gate m35 vss sg13_lv_nmos w=12u l=8.66u $ segment
xm3f m35 gate vss vss sg13_lv_nmos w=12u l=8.66u $ segment
xp3 p3 p3 vdd vdd sg13_lv_pmos w=4u l=4u $ up to 612 nA, gm/ID 14, area for matching
xp4 vcas p3 vdd vdd sg13_lv_pmos w=4u l=4u $ 1:1
xmc5a vcas vcas mc51 vss sg13_lv_nmos w=2.7u l=4u ng=3 $ MC1 at 1:8 and 22 times its density
xmc5b mc51 vcas mc52 vss sg13_lv_nmos w=2.7u l=4u ng=3 $ segment
xmc5c mc52 vcas tri vss sg13_lv_nmos w=2.7u l=4u ng=3 $ segment
xm4a tri gate m4b vss sg13_lv_nmos w=18u l=8.66u $ M1 segment at 3:8, triode, wide finger
xm4b m4b gate m4c vss sg13_lv_nmos w=18u l=8.66u $ segment
xm4c m4c gate vss vss sg13_lv_nmos w=18u l=8.66u $ segment
.ends bias
