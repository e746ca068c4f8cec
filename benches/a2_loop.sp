* Nantrode A2 loop gain, broken at sum with the feedback network and 2 pF in place
.include netlist/nantrode.spice
.include benches/cell.spice
.include benches/a2_harness.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 {vdd}

* wide range, high_gain at vss
ibias_v vdd ibias_v 250n
ibias_i vdd ibias_i 250n
xvoltage vdd ibias_v a2_harness vinject_ac=1 iinject_ac=0
xcurrent vdd ibias_i a2_harness vinject_ac=0 iinject_ac=1

.control
save xvoltage.fb xvoltage.sum v.xcurrent.vinject#branch
set resistances = ( 9.9e6 122.6e3 )
source benches/measures/a2_margins.ngs
.endc
.end
