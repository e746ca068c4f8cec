* sense_mirror alone: copy ratio error at both ends of the range
.param iset=60.6n vce_dc=0.4

* A2 holds sum at 0.3 V. The cell puts ce 21 kOhm times the current below
* the reference electrode's 0.4 V (0.399 V at 60.6 nA, 0.297 V at 4.895 uA).
vce ce 0 {vce_dc}
vsum sum 0 0.3

* gate from a diode-connected 1:8 replica of M1
igate 0 gate {iset / 8}
xrep_a gate gate rep_b 0 sg13_lv_nmos w=6u l=8.66u
xrep_b rep_b gate rep_c 0 sg13_lv_nmos w=6u l=8.66u
xrep_c rep_c gate 0 0 sg13_lv_nmos w=6u l=8.66u

* vcas from a 1:8 replica of MC1 at 32 times its density on a triode replica of M1
icas 0 vcas {iset / 8}
xcas vcas vcas tri 0 sg13_lv_nmos w=0.625u l=4u
xtri_a tri gate tri_b 0 sg13_lv_nmos w=18u l=8.66u
xtri_b tri_b gate tri_c 0 sg13_lv_nmos w=18u l=8.66u
xtri_c tri_c gate 0 0 sg13_lv_nmos w=18u l=8.66u

xdut ce sum gate vcas 0 sense_mirror

* currents into ce and sum, read on the instance's pins because extraction renumbers devices
.probe I(xdut:1) I(xdut:2)

.control
* The replica sets I(ce) only to within tens of percent where M1 leaks
* (fast_hot, 60.6 nA), so iset is found by the secant method. The vectors
* are made before the first op, in the const plot, so that they outlive it.
let iset = 0
let slope = 0
let last_iset = 0
let last_ice = 0
foreach target 60.6e-9 4.895e-6
  let iset = $target
  let vce = 0.4 - 21e3 * $target
  alterparam vce_dc = $&vce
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
