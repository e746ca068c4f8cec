* A2 alone: how closely sum is held at vref_tia and out follows the sensed end, in both ranges
.param isum=60.6n high_gain_v=0
vdd vdd 0 {vdd}

* references, and the 250 nA that the bias block's mirror sinks from ib
vref_tia tia_src 0 0.3
rref_tia tia_src vref_tia 1k
ibias ib 0 250n
rbias ib 0 100meg
* high_gain from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 {high_gain_v}
rhigh_gain high_gain_src high_gain 1k

* the copy current, with 20 MOhm of source resistance returned to 0.3 V
isum sum 0 dc {isum}
rsource sum tia_src 20meg

xa2 sum vref_tia out sum ib high_gain vdd 0 tia_amp
xwire_sum sum 0 cparasitic c=30f
xwire_out out 0 cparasitic c=40f
cload out 0 2p

.control
save sum vref_tia out vdd xa2.junction xa2.far xa2.force

* wide range to 4.895 uA, then the narrow range to 1.2235 uA
op
let vdd_v = v(vdd)
set vdd_value = "$&vdd_v"
foreach narrow 0 1
  if $narrow eq 0
    set currents = ( 60.6e-9 4.895e-6 )
    set feedback = 1e5
    alterparam high_gain_v = 0
  else
    set currents = ( 60.6e-9 1.2235e-6 )
    set feedback = 4e5
    alterparam high_gain_v = $vdd_value
  end
  foreach current $currents
    alterparam isum = $current
    reset
    op
    let error_mv = abs(v(sum) - v(vref_tia)) * 1000
    let expected = 0.3 + $current * $feedback
    * out must have moved with the current, or the operating point failed
    if v(out) gt 0.2 and v(out) lt 1.0 and abs(v(out) - expected) lt 0.3
      * the sensed end: the junction in the wide range, the far end in the narrow
      let sensed = v(xa2.junction)
      if $narrow eq 1
        let sensed = v(xa2.far)
      end
      let sense_uv = abs(v(out) - sensed) * 1e6
      let drop_mv = (v(xa2.force) - sensed) * 1000
      let out_v = v(out)
      echo "sum_error_mv = $&error_mv"
      echo "sense_error_uv = $&sense_uv"
      echo "force_drop_mv = $&drop_mv"
      echo "out_v = $&out_v"
    else
      echo "tia_amp_alone: no operating point at $current A, narrow range $narrow"
    end
  end
end
.endc
.end
