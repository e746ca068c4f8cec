* A2 alone: how closely sum is held at vref_tia in both ranges, and S's on-resistance
.param isum=60.6n high_gain_v=0
vdd vdd 0 {vdd}

* references, and the 250 nA that the bias block's mirror sinks from ib
vref_tia tia_src 0 0.3
rref_tia tia_src vref_tia 1k
ibias ib 0 250n
rbias ib 0 100meg
vhigh_gain high_gain 0 {high_gain_v}

* the copy current, with 20 MOhm of source resistance returned to 0.3 V
isum sum 0 dc {isum}
rsource sum tia_src 20meg

xa2 sum vref_tia out out ib high_gain vdd 0 tia_amp
xwire_sum sum 0 cparasitic c=30f
xwire_out out 0 cparasitic c=40f
cload out 0 2p

.control
save sum vref_tia out vdd xa2.tap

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
      echo "sum_error_mv = $&error_mv"
      let out_v = v(out)
      echo "out_v = $&out_v"
      * S carries the whole copy in the wide range, with tap and sum at its ends
      if $narrow eq 0 and $current gt 1e-6
        let switch_ohm = (v(xa2.tap) - v(sum)) / $current
        echo "switch_on_ohm = $&switch_ohm"
      end
    else
      echo "tia_amp_alone: no operating point at $current A, narrow range $narrow"
    end
  end
end
.endc
.end
