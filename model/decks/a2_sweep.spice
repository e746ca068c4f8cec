* A2 alone, out against the copy current from 60.6 nA to last_current, in
* the range that high_gain_v selects
.param isum=60.6n
.csparam last_current={last_current}
vdd vdd 0 {vdd}

* references, and the 250 nA that the bias block's mirror sinks from ib
vref_tia tia_src 0 0.3
rref_tia tia_src vref_tia 1k
ibias ib 0 250n
rbias ib 0 100meg

* the copy current, with 20 MOhm of source resistance returned to 0.3 V
isum sum 0 dc {isum}
rsource sum tia_src 20meg

* high_gain from a logic output behind 1 kOhm
vhigh_gain high_gain_src 0 {high_gain_v}
rhigh_gain high_gain_src high_gain 1k
xa2 sum vref_tia out sum ib high_gain vdd 0 tia_amp
xwire_sum sum 0 cparasitic c=30f
xwire_out out 0 cparasitic c=40f
cload out 0 2p

* current out of fb, on the instance's pin, which survives extraction
.probe I(xa2:4)
.save out vref_tia

.control
let points = 15
let k = 0
while k < points
  let current = 60.6e-9 * (last_current / 60.6e-9) ^ (k / (points - 1))
  alterparam isum = $&current
  reset
  op
  let copied = -xa2:fb#branch
  let out_v = v(out)
  let reference = v(vref_tia)
  echo "a2_point $&copied $&out_v $&reference"
  let k = k + 1
end
.endc
