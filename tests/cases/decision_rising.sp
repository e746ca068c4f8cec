* Decision measure: two compare pulses, the output rises late in the second
.param first=1.0e-6 second=3.0e-6 resolved=3.25e-6
vedge edge_node 0 pwl(0 0 {first} 0 {first + 1n} 1.2 {first + 0.5u} 1.2 {first + 0.5u + 1n} 0 {second} 0 {second + 1n} 1.2 {second + 0.5u} 1.2 {second + 0.5u + 1n} 0)
vresolving resolving_node 0 pwl(0 0 {first + 0.1u} 0 {first + 0.1u + 2n} 1.2 {first + 0.5u} 1.2 {first + 0.5u + 2n} 0 {resolved} 0 {resolved + 2n} 1.2 {second + 0.5u} 1.2 {second + 0.5u + 2n} 0)
vholding holding_node 0 0

.control
set num_threads=1
tran 0.1n 4u
let edge = v(edge_node)
let resolving = v(resolving_node)
let holding = v(holding_node)
let half = 0.6
let window_end = 3.49e-6
source benches/measures/decision.ngs
echo sign_right $&sign_right
echo measured $&measured
.endc
.end
