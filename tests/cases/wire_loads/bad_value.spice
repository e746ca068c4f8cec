* a capacitor value that is no number
.subckt blk_one a b vss
C1 b vss 2f
.ends blk_one

.subckt blk_two a vss
C1 a vss 3f
.ends blk_two

.subckt nantrode vss in
C1 net vss 9q
.ends nantrode
