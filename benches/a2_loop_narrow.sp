* Nantrode A2 loop gain in the narrow range, at 60.6 nA and 1.2235 uA
.include netlist/nantrode.spice
.include benches/cell.spice
.include benches/a2_harness.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 {vdd}

* narrow range, high_gain at vdd
ibias_v vdd ibias_v 250n
ibias_i vdd ibias_i 250n
xvoltage vdd ibias_v a2_harness vinject_ac=1 iinject_ac=0 high_gain_v={vdd}
xcurrent vdd ibias_i a2_harness vinject_ac=0 iinject_ac=1 high_gain_v={vdd}

.control
save xvoltage.fb xvoltage.sum v.xcurrent.vinject#branch
set resistances = ( 9.9e6 490.4e3 )
source benches/measures/a2_margins.ngs
.endc
.end
