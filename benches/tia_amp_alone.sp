* A2 alone: how closely sum is held at vref_tia
.param isum=60.6n
vdd vdd 0 {vdd}

* references, and the 250 nA that the bias block's mirror sinks from ib
vref_tia tia_src 0 0.3
rref_tia tia_src vref_tia 1k
ibias ib 0 250n
rbias ib 0 100meg

* the copy current, with 20 MOhm of source resistance returned to 0.3 V
isum sum 0 dc {isum}
rsource sum tia_src 20meg

xa2 sum vref_tia out out ib vdd 0 tia_amp
xwire_sum sum 0 cparasitic c=30f
xwire_out out 0 cparasitic c=40f
cload out 0 2p

.control
save sum vref_tia out
foreach current 60.6e-9 4.895e-6
  alterparam isum = $current
  reset
  op
  let error_mv = abs(v(sum) - v(vref_tia)) * 1000
  let expected = 0.3 + $current * 1e5
  * out must have moved with the current, or the operating point failed
  if v(out) gt 0.2 and v(out) lt 1.0 and abs(v(out) - expected) lt 0.3
    echo "sum_error_mv = $&error_mv"
    let out_v = v(out)
    echo "out_v = $&out_v"
  else
    echo "tia_amp_alone: no operating point at $current A"
  end
end
.endc
.end
