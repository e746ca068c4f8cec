* Decision measure without the holding output
vedge edge_node 0 pwl(0 0 1u 0 1.001u 1.2 1.5u 1.2 1.501u 0)
vresolving resolving_node 0 pwl(0 0 1.2u 0 1.202u 1.2)

.control
set num_threads=1
tran 0.1n 2u
let edge = v(edge_node)
let resolving = v(resolving_node)
let half = 0.6
let window_end = 1.49e-6
source benches/measures/decision.ngs
echo sign_right $&sign_right
echo measured $&measured
.endc
.end
