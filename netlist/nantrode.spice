* nantrode: potentiostat top, wiring only
.subckt nantrode vdd vss re ce setpoint vref_tia ibias high_gain out
xcore vdd vss re ce setpoint vref_tia ibias high_gain out out nantrode_core
.ends nantrode

* Blocks and wire loads, with A2's output stage (out) and its feedback end
* (fb) apart. nantrode ties them, and the A2 loop bench breaks the loop
* between them. The current into fb is the copy current at DC.
.subckt nantrode_core vdd vss re ce setpoint vref_tia ibias high_gain out fb
xmirror ce sum gate vcas vss sense_mirror
xa1 re setpoint gate vm ib_a1 vdd vss control_amp
xa2 sum vref_tia out fb ib_a2 high_gain vdd vss tia_amp
xbias ibias gate vcas vm ib_a1 ib_a2 vdd vss bias

* estimated wire loads between blocks
xwire_gate gate vss cparasitic c=60f
xwire_vcas vcas vss cparasitic c=30f
xwire_vm vm vss cparasitic c=30f
xwire_sum sum vss cparasitic c=30f
xwire_out fb vss cparasitic c=40f
xwire_ce ce vss cparasitic c=30f
xwire_re re vss cparasitic c=30f
xwire_ib_a1 ib_a1 vss cparasitic c=20f
xwire_ib_a2 ib_a2 vss cparasitic c=20f
.ends nantrode_core
