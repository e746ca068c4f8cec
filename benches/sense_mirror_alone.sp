* sense_mirror alone: copy ratio error at both ends of the range
.param iset=60.6n
vdd vdd 0 {vdd}

* ce through the cell's counter branch from the reference point, which A1
* holds at 0.4 V, and sum held by A2 at 0.3 V
vs s 0 0.4
rsol s cint 1k
rcnt cint ce 20k
vsum sum 0 0.3

* gate from a copy of A1's driver diode
igate 0 gate {iset / 8}
xrep_a gate gate rep_b 0 sg13_lv_nmos w=6u l=8.66u
xrep_b rep_b gate rep_c 0 sg13_lv_nmos w=6u l=8.66u
xrep_c rep_c gate 0 0 sg13_lv_nmos w=6u l=8.66u

* vcas from the bias block itself, with its bias current and the loads of
* its two bias outputs as A1 and A2 present them
.include netlist/bias.spice
ibias vdd ibias 250n
rbias vdd ibias 100meg
xload_a1 ib_a1 ib_a1 vdd vdd sg13_lv_pmos w=2u l=4u
xload_a2 ib_a2 ib_a2 vdd vdd sg13_lv_pmos w=1u l=4u
xbias ibias gate vcas vm ib_a1 ib_a2 vdd 0 bias

xdut ce sum gate vcas 0 sense_mirror

* currents into ce and sum, read on the instance's pins because extraction renumbers devices
.probe I(xdut:1) I(xdut:2)

.control
* The driver copy sets I(ce) only to within tens of percent (its narrow
* finger, and M1's leakage at fast_hot), so iset is found by the secant
* method. The vectors
* are made before the first op, in the const plot, so that they outlive it.
let iset = 0
let slope = 0
let last_iset = 0
let last_ice = 0
foreach target 60.6e-9 4.895e-6
  let iset = $target
  let pass = 0
  while pass lt 8
    alterparam iset = $&iset
    reset
    op
    let ice = xdut:ce#branch
    let isum = xdut:sum#branch
    if abs(ice / $target - 1) lt 1e-4
      break
    end
    let slope = ice / iset
    if pass gt 0
      let slope = (ice - last_ice) / (iset - last_iset)
    end
    let last_iset = iset
    let last_ice = ice
    let iset = iset + ($target - ice) / slope
    if iset le 0
      let iset = last_iset / 2
    end
    let pass = pass + 1
  end
  let error = 100 * abs(isum / ice - 1)
  if abs(ice / $target - 1) lt 0.01
    echo "copy_error_pct = $&error"
  else
    echo "sense_mirror_alone: I(ce) missed $target A"
  end
end
.endc
.end
