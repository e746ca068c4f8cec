* nantrode: potentiostat top, wiring only, as the macro is drawn
.subckt nantrode vdd vss re ce setpoint vref_tia ibias high_gain out
xmirror ce sum gate vcas vss sense_mirror
xa1 re setpoint gate vm ib_a1 vdd vss control_amp
xa2 sum vref_tia out sum ib_a2 high_gain vdd vss tia_amp
xbias ibias gate vcas vm ib_a1 ib_a2 vdd vss bias
.ends nantrode

* The same blocks with estimated wire loads between them, and A2's sum input
* (with the mirror's output) and R1's end at sum (fb) apart, for the benches.
* The A2 loop bench breaks the loop between them, and the current into sum is
* the copy current that R1 returns at DC. The wire loads cannot be drawn, so
* the macro's own schematic above leaves them out, and its extracted wires
* are held under these estimates.
.subckt nantrode_core vdd vss re ce setpoint vref_tia ibias high_gain out sum fb
xmirror ce sum gate vcas vss sense_mirror
xa1 re setpoint gate vm ib_a1 vdd vss control_amp
xa2 sum vref_tia out fb ib_a2 high_gain vdd vss tia_amp
xbias ibias gate vcas vm ib_a1 ib_a2 vdd vss bias

* estimated wire loads between blocks
xwire_gate gate vss cparasitic c=60f
xwire_vcas vcas vss cparasitic c=30f
xwire_vm vm vss cparasitic c=30f
xwire_sum sum vss cparasitic c=30f
xwire_out out vss cparasitic c=40f
xwire_ce ce vss cparasitic c=30f
xwire_re re vss cparasitic c=30f
xwire_ib_a1 ib_a1 vss cparasitic c=20f
xwire_ib_a2 ib_a2 vss cparasitic c=30f
.ends nantrode_core
