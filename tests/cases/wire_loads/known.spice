* net: 11 fF in the macro, 3.5 + 3 fF in the blocks, so 4.5 fF of wire
.subckt blk_one a b vss
X0 b a vss vss sg13_lv_nmos w=1u l=1u
C1 b vss 2f
C2 a b 1e-15
C3 b inner
+ 0.5f
.ends blk_one

.subckt blk_two a vss
C1 a vss 3f
.ends blk_two

.subckt nantrode vss in
C1 net vss 9f
C2 in net 1.5f
C3 net x1_inner 0.5f
.ends nantrode
