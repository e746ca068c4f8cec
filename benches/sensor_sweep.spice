* Sensor current swept by DC analysis
* The deck leaves the cell's charge-transfer resistance open (rct = 1e15)
* and sets sweep_end. bsens, a conductance between we and s, then stands for
* a resistance of 9.9 MOhm * (end / 9.9 MOhm) ^ (k / 14), where k is the
* voltage of step and ln(end / 9.9 MOhm) that of span, so that
* "dc vstep 0 14 1" visits 15 log-spaced resistances from 9.9 MOhm to the
* end, each point starting from the solution of the one before. span is
* altered for a sweep to another end.
vstep step 0 0
vspan span 0 {ln(sweep_end / 9.9e6)}
bsens we s i = v(we, s) / 9.9e6 * exp(-v(step) / 14 * v(span))
