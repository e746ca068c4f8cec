* net: 19 fF in the macro less 6.5 fF in the blocks, 12.5 fF against 10 fF
.subckt blk_one a b vss
C1 b vss 2f
C2 a b 1f
C3 b inner 0.5f
.ends blk_one

.subckt blk_two a vss
C1 a vss 3f
.ends blk_two

.subckt nantrode vss in
C1 net vss 17f
C2 in net 1.5f
C3 net x1_inner 0.5f
.ends nantrode
