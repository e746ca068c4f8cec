* Nantrode mismatch: signed copy and potential errors at both ends of the range
.include netlist/nantrode.spice
.include benches/cell.spice
.param rct=9.9e6 rcnt=20k
vdd vdd 0 {vdd}
ibias vdd ibias 250n
* high_gain at vss (wide range), from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 0
rhigh_gain high_gain_src high_gain 1k
.include benches/fixture.spice

.include benches/copy_probe.spice
.save we s vwe#branch

.control

* one operating point at each end, printed before the next replaces its plot
foreach r 9.9e6 122.6e3
  set copy_name = copy_error_high_pct
  set potential_name = potential_error_high_mv
  if $r gt 1e6
    set copy_name = copy_error_low_pct
    set potential_name = potential_error_low_mv
  end
  alterparam rct = $r
  reset
  op
  let isens = -i(vwe)
  let copy = 100 * (xdut:sum#branch / isens - 1)
  let potential = 1000 * (v(we) - v(s) - 0.6)
  if isens gt 0
    echo "$copy_name = $&copy"
    echo "$potential_name = $&potential"
  else
    echo "mismatch: no valid operating point at Rct $r"
  end
end
.endc
.end
