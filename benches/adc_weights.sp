* Converter group weights: AC transfer from a reference to the top plate, one group at a time
vdd vdd 0 {vdd}

* references through 1 kOhm; the AC source rides on vrefh, or on vrefl for
* the whole array with every plate low (set from the control block)
vrefh_src vrefh_src 0 dc 1.0 ac 0
rrefh vrefh_src vrefh 1k
vrefl_src vrefl_src 0 dc 0.25 ac 0
rrefl vrefl_src vrefl 1k

* top held near vcm for the operating point only
vcm vcm 0 0.625
rtop top vcm 1e12

* converting, every control low until the control block raises one group's
vtrack track 0 0
vseg0 seg0 0 0
vseg1 seg1 0 0
vseg2 seg2 0 0
vseg3 seg3 0 0
vseg4 seg4 0 0
vseg5 seg5 0 0
vseg6 seg6 0 0
vbit8 bit8 0 0
vbit7 bit7 0 0
vbit6 bit6 0 0
vbit5 bit5 0 0
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
vout out 0 0.6

xdac out vin top vrefh vrefl track seg0 seg1 seg2 seg3 seg4 seg5 seg6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 vdd 0 adc_dac
.save top vrefh vrefl vdd

.options noopiter

.control
* twelve digits, so that a segment's weight resolves a hundredth of an LSB
set numdgt = 12
* One group at a time on vrefh, by altering the sources, which needs no
* reset and keeps the sample's mismatch; the last has every plate on vrefl.
* Each AC analysis finds its own operating point first. Newton from the
* start failed there each time before gmin stepping converged, so the deck
* steps gmin at once: 5652 iterations in all against 17688 at typical, for
* the same weights to the eleventh digit.
set groups = ( seg0 seg1 seg2 seg3 seg4 seg5 seg6 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 )
let weights = vector(17)
op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"
destroy
let k = 0
alter @vrefh_src[acmag] = 1
foreach group $groups
  alter @v$group[dc] = $vdd_value
  ac lin 1 1k 1k
  let weights[k] = real(v(top) / v(vrefh))
  destroy
  alter @v$group[dc] = 0
  let k = k + 1
end
alter @vrefh_src[acmag] = 0
alter @vrefl_src[acmag] = 1
ac lin 1 1k 1k
let weights[16] = real(v(top) / v(vrefl))
destroy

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
