* Decision measure: the output is already high at the edge, so no decision
vedge edge_node 0 pwl(0 0 1u 0 1.001u 1.2 1.5u 1.2 1.501u 0)
vresolving resolving_node 0 pwl(0 0 0.5u 0 0.502u 1.2)
vholding holding_node 0 0

.control
set num_threads=1
tran 0.1n 2u
let edge = v(edge_node)
let resolving = v(resolving_node)
let holding = v(holding_node)
let half = 0.6
let window_end = 1.49e-6
source benches/measures/decision.ngs
echo sign_right $&sign_right
echo measured $&measured
.endc
.end
