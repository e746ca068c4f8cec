* Nantrode A1 loop gain, broken in series with A1's re input
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain at vss (wide range), from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

.control
save re s

* vre_lead injects between the cell's solution point and A1's gate input,
* which loads it with a gate alone, so one voltage injection is exact
foreach r 9.9e6 2.47e6 1.1e6 545e3 245e3 122.6e3
  alterparam rct = $r
  reset
  ac dec 40 0.01 100meg
  let loop = -v(s) / v(re)
  let dc_gain = db(loop[0])
  if dc_gain gt 20
    source benches/measures/phase_margin.ngs
    if measured eq 1
      echo "crossover_hz = $&crossover"
    else
      echo "a1_loop: no 0 dB crossing at Rct $r"
    end
  else
    echo "a1_loop: low-frequency loop gain only $&dc_gain dB at Rct $r"
  end
  destroy all
end
.endc
.end
