* A2 loop harness: the potentiostat's own wiring, with A2's sum input (and
* the mirror's output, and the sum wire) and R1's end at sum (fb, with the
* feedback network, the switches and the 2 pF load at out beyond it) meeting
* through the injection sources. A deck runs two copies side by side, one
* with the voltage injected and one with the current, for Middlebrook's
* double injection. high_gain_v selects the range.
.subckt a2_harness vdd ibias vinject_ac=1 iinject_ac=0 high_gain_v=0
vwe we_src 0 1.0
xcell we_src we s ce cell rct={rct} rcnt={rcnt}
vsetpoint setpoint_src 0 0.4
rsetpoint setpoint_src setpoint 1k
vref_tia tia_src 0 0.3
rref_tia tia_src vref_tia 1k
rbias vdd ibias 100meg
* high_gain from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 {high_gain_v}
rhigh_gain high_gain_src high_gain 1k

xcore vdd 0 s ce setpoint vref_tia ibias high_gain out sum fb nantrode_core
cload out 0 2p

* fb drives the loop into sum
vinject sum fb dc 0 ac {vinject_ac}
iinject 0 sum dc 0 ac {iinject_ac}
.ends a2_harness
