* no capacitor of the macro reaches net
.subckt blk_one a b vss
C1 b vss 2f
.ends blk_one

.subckt blk_two a vss
C1 a vss 3f
.ends blk_two

.subckt nantrode vss in
C1 in vss 9f
.ends nantrode
