* Copy probe on an eleven-pin stand-in: 1 uA into pin 10, out of pin 2
.subckt stand_in p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11
rcopy p10 p2 1meg
rload p1 p2 1k
.ends stand_in

vsupply supply 0 1
vtie tie 0 0.5
xdut supply 0 n3 n4 n5 n6 n7 n8 tie supply n11 stand_in
.include benches/copy_probe.spice
.save supply vsupply#branch

.control
set num_threads=1
reset
op
let icopy = xdut:p10#branch
let isupply = -vsupply#branch
echo "icopy = $&icopy"
echo "isupply = $&isupply"
.endc
.end
