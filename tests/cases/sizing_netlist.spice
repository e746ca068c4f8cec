* sizing test block: a stack, a mirror, a resistor and a dummy
.subckt cell in out bias vss
xma out bias mb vss sg13_lv_nmos w=6u l=2u ng=2 $ top segment
xmb mb bias mc vss sg13_lv_nmos w=6u l=2u ng=2
xmc mc bias vss vss sg13_lv_nmos w=6u l=2u ng=2
xref bias bias vss vss sg13_lv_nmos
+ w=4u l=2u
xr in out vss rppd w=0.5u l=10u
xdummy vss vss vss vss sg13_lv_nmos w=2000n l=2u
.ends cell
