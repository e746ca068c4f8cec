* sense_mirror: counter-electrode sink M1, copy M2, wide-swing cascodes
.subckt sense_mirror ce sum gate vcas vss

* sink and copy pair
* Each is three series segments of 8.66 um, inside the model's 10 um limit,
* in four 12 um fingers for the common centroid. W/L = 1.85 is the widest
* that keeps the leakage at VGS = 0 near 40 nA at fast_hot, under 60.6 nA.
xm1a d1 gate m1b vss sg13_lv_nmos w=48u l=8.66u ng=4 $ 1247 um2 in all, for copy mismatch
xm1b m1b gate m1c vss sg13_lv_nmos w=48u l=8.66u ng=4 $ segment
xm1c m1c gate vss vss sg13_lv_nmos w=48u l=8.66u ng=4 $ segment
xm2a d2 gate m2b vss sg13_lv_nmos w=48u l=8.66u ng=4 $ matches M1
xm2b m2b gate m2c vss sg13_lv_nmos w=48u l=8.66u ng=4 $ segment
xm2c m2c gate vss vss sg13_lv_nmos w=48u l=8.66u ng=4 $ segment

* cascodes
* Weak inversion at full scale, so that the saturation voltage sits near
* its floor of about 4 UT. L = 4 um keeps DIBL small, because MC1 sees ce at
* up to 0.4 V while MC2 sees sum at 0.3 V.
xmc1 ce vcas d1 vss sg13_lv_nmos w=160u l=4u ng=16 $ gm/ID 28 at 4.895 uA, vdss 0.10 V at slow_cold
xmc2 sum vcas d2 vss sg13_lv_nmos w=160u l=4u ng=16 $ matches MC1

* end dummies, one finger at each end of the four mirror rows and the two
* cascode rows
xdummy1 vss vss vss vss sg13_lv_nmos w=12u l=8.66u ng=1 $ one finger of M1
xdummy2 vss vss vss vss sg13_lv_nmos w=12u l=8.66u ng=1 $ one finger of M1
xdummy3 vss vss vss vss sg13_lv_nmos w=12u l=8.66u ng=1 $ one finger of M1
xdummy4 vss vss vss vss sg13_lv_nmos w=12u l=8.66u ng=1 $ one finger of M1
xdummy5 vss vss vss vss sg13_lv_nmos w=12u l=8.66u ng=1 $ one finger of M1
xdummy6 vss vss vss vss sg13_lv_nmos w=12u l=8.66u ng=1 $ one finger of M1
xdummy7 vss vss vss vss sg13_lv_nmos w=12u l=8.66u ng=1 $ one finger of M1
xdummy8 vss vss vss vss sg13_lv_nmos w=12u l=8.66u ng=1 $ one finger of M1
xdummy9 vss vss vss vss sg13_lv_nmos w=10u l=4u ng=1 $ one finger of MC1
xdummy10 vss vss vss vss sg13_lv_nmos w=10u l=4u ng=1 $ one finger of MC1
xdummy11 vss vss vss vss sg13_lv_nmos w=10u l=4u ng=1 $ one finger of MC1
xdummy12 vss vss vss vss sg13_lv_nmos w=10u l=4u ng=1 $ one finger of MC1
.ends sense_mirror
