* Two blocks joined by net, with the estimate on the core's fbnode
.subckt nantrode vss in
x1 in net vss blk_one
x2 net vss blk_two
.ends nantrode

.subckt nantrode_core vss in fbnode
x1 in fbnode vss blk_one
x2 fbnode vss blk_two
xwire_net fbnode vss cparasitic c=10f
.ends nantrode_core
