* sense_mirror: counter-electrode sink M1, copy M2, wide-swing cascodes
.subckt sense_mirror ce sum gate vcas vss

* sink and copy pair
* 676 um2 each for a 3 sigma copy error near 1.9 %. W/L = 1 keeps the leakage
* at VGS = 0 under 60.6 nA at fast_hot. Each is three series segments of
* 8.66 um, inside the model's 10 um limit, four 6.5 um fingers for the
* common centroid.
xm1a d1 gate m1b vss sg13_lv_nmos w=26u l=8.66u ng=4
xm1b m1b gate m1c vss sg13_lv_nmos w=26u l=8.66u ng=4
xm1c m1c gate vss vss sg13_lv_nmos w=26u l=8.66u ng=4
xm2a d2 gate m2b vss sg13_lv_nmos w=26u l=8.66u ng=4
xm2b m2b gate m2c vss sg13_lv_nmos w=26u l=8.66u ng=4
xm2c m2c gate vss vss sg13_lv_nmos w=26u l=8.66u ng=4

* cascodes
* W/L = 12 keeps Vdsat near 4 UT at 4.895 uA, so 0.25 V across the stack
* holds. L = 4 um for low DIBL, since MC1 and MC2 see different drains.
xmc1 ce vcas d1 vss sg13_lv_nmos w=48u l=4u ng=8
xmc2 sum vcas d2 vss sg13_lv_nmos w=48u l=4u ng=8

* end dummies of the common-centroid row
xdummy1 vss vss vss vss sg13_lv_nmos w=6.5u l=8.66u ng=1
xdummy2 vss vss vss vss sg13_lv_nmos w=6.5u l=8.66u ng=1
.ends sense_mirror
