* blk_two's inner cap between a and vss counts; blk_one's a-b cap vanishes where both are net
.subckt blk_one a b vss
C1 b vss 2f
C2 a b 4f
.ends blk_one

.subckt blk_two a vss
C1 a vss 3f
.ends blk_two

.subckt nantrode vss in
C1 net vss 6f
.ends nantrode
