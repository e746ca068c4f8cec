* sense_mirror: counter-electrode sink M1, copy M2, wide-swing cascodes
.subckt sense_mirror ce sum gate vcas vss

* sink and copy pair
* Each is three series segments of 8.66 um, inside the model's 10 um limit,
* in four 9 um fingers for the common centroid. W/L = 1.4 keeps the leakage
* at VGS = 0 under 60.6 nA at fast_hot.
xm1a d1 gate m1b vss sg13_lv_nmos w=36u l=8.66u ng=4 $ 936 um2 in all, copy error 2 % at 3 sigma
xm1b m1b gate m1c vss sg13_lv_nmos w=36u l=8.66u ng=4 $ segment
xm1c m1c gate vss vss sg13_lv_nmos w=36u l=8.66u ng=4 $ segment
xm2a d2 gate m2b vss sg13_lv_nmos w=36u l=8.66u ng=4 $ matches M1
xm2b m2b gate m2c vss sg13_lv_nmos w=36u l=8.66u ng=4 $ segment
xm2c m2c gate vss vss sg13_lv_nmos w=36u l=8.66u ng=4 $ segment

* cascodes
* L = 8 um for low DIBL, because MC1 sees ce at up to 0.4 V while MC2 sees
* sum at 0.3 V, and M1 has little headroom at 60.6 nA
xmc1 ce vcas d1 vss sg13_lv_nmos w=96u l=8u ng=16 $ W/L 12, Vdsat 0.12 V at 4.895 uA for 0.25 V compliance
xmc2 sum vcas d2 vss sg13_lv_nmos w=96u l=8u ng=16 $ matches MC1

* end dummies of the common-centroid row, one finger each
xdummy1 vss vss vss vss sg13_lv_nmos w=9u l=8.66u ng=1 $ one finger of M1
xdummy2 vss vss vss vss sg13_lv_nmos w=9u l=8.66u ng=1 $ one finger of M1
.ends sense_mirror
