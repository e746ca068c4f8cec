* Converter group weights: AC transfer from a reference to the top plate, one group at a time
.param sel=0
vdd vdd 0 {vdd}

* references through 1 kOhm; the AC source rides on vrefh, or on vrefl for
* the whole array with every plate low
.param on_high={sel < 16 ? 1 : 0}
vrefh_src vrefh_src 0 dc 1.0 ac {on_high}
rrefh vrefh_src vrefh 1k
vrefl_src vrefl_src 0 dc 0.25 ac {1 - on_high}
rrefl vrefl_src vrefl 1k

* top held near vcm for the operating point only
vcm vcm 0 0.625
rtop top vcm 1e12

* converting, with only the selected group's control high
vtrack track 0 0
vseg0 seg0 0 {sel == 0 ? vdd : 0}
vseg1 seg1 0 {sel == 1 ? vdd : 0}
vseg2 seg2 0 {sel == 2 ? vdd : 0}
vseg3 seg3 0 {sel == 3 ? vdd : 0}
vseg4 seg4 0 {sel == 4 ? vdd : 0}
vseg5 seg5 0 {sel == 5 ? vdd : 0}
vseg6 seg6 0 {sel == 6 ? vdd : 0}
vbit8 bit8 0 {sel == 7 ? vdd : 0}
vbit7 bit7 0 {sel == 8 ? vdd : 0}
vbit6 bit6 0 {sel == 9 ? vdd : 0}
vbit5 bit5 0 {sel == 10 ? vdd : 0}
vbit4 bit4 0 {sel == 11 ? vdd : 0}
vbit3 bit3 0 {sel == 12 ? vdd : 0}
vbit2 bit2 0 {sel == 13 ? vdd : 0}
vbit1 bit1 0 {sel == 14 ? vdd : 0}
vbit0 bit0 0 {sel == 15 ? vdd : 0}
vout out 0 0.6

xdac out vin top vrefh vrefl track seg0 seg1 seg2 seg3 seg4 seg5 seg6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 vdd 0 adc_dac
.save top vrefh vrefl

.control
* twelve digits, so that a segment's weight resolves a hundredth of an LSB
set numdgt = 12
* groups in the order of sel; the last run has every plate on vrefl
set groups = ( seg0 seg1 seg2 seg3 seg4 seg5 seg6 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 )
let weights = vector(17)
let k = 0
while k < 17
  alterparam sel = $&k
  reset
  op
  ac lin 1 1k 1k
  if k < 16
    let weights[k] = real(v(top) / v(vrefh))
  else
    let weights[k] = real(v(top) / v(vrefl))
  end
  destroy
  let k = k + 1
end

* the termination unit is the whole array less the sixteen groups
let term = weights[16]
let k = 0
foreach group $groups
  let weight_$group = weights[k]
  print weight_$group
  let term = term - weights[k]
  let k = k + 1
end
let weight_term = term
print weight_term
.endc
.end
