* Shared bench harness: cell, references, bias source, load
* The deck supplies vdd, ibias, high_gain and the parameters rct and rcnt.
vwe we_src 0 1.0
xcell we_src we s ce cell rct={rct} rcnt={rcnt}

* reference electrode lead, also the a1_loop injection point in series
* with A1's input
vre_lead re s dc 0 ac 1

* references through 1 kOhm source resistance
vsetpoint setpoint_src 0 0.4
rsetpoint setpoint_src setpoint 1k
vref_tia tia_src 0 0.3
rref_tia tia_src vref_tia 1k

* bias current source with 100 MOhm output resistance
rbias vdd ibias 100meg

xdut vdd 0 re ce setpoint vref_tia ibias high_gain out sum sum nantrode_core
cload out 0 2p
