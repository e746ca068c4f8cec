* control_amp alone: input error at the two ends of the sensor range
.param vre=0.4
vdd vdd 0 {vdd}

vsetpoint setpoint 0 0.4
vre re 0 {vre}

* ib and vm from the bias block itself, gate shared with its replicas as in the core
.include netlist/bias.spice
ibias vdd ibias 250n
rbias vdd ibias 100meg
xload_a2 ib_a2 ib_a2 vdd vdd sg13_lv_pmos w=1u l=4u
xbias ibias gate vcas vm ib_a1 ib_a2 vdd 0 bias

xdut re setpoint gate vm ib_a1 vdd 0 control_amp

* 1:1 copy of the replica diode with its drain held at the gate voltage, so
* that it carries exactly the diode's current
ecopy copy_ref 0 gate 0 1
vcopy copy_ref copy_d 0
xcopy_a copy_d gate copy_b 0 sg13_lv_nmos w=6u l=8.66u
xcopy_b copy_b gate copy_c 0 sg13_lv_nmos w=6u l=8.66u
xcopy_c copy_c gate 0 0 sg13_lv_nmos w=6u l=8.66u

.control
* The diode current rises about fourfold for each mV of re, so the secant
* steps work on its logarithm and are held to 20 mV. The search stops at 1 %
* of the current, a few uV of re, because alterparam passes on six digits.
* The vectors are made before the first op, in the const plot, so that they
* outlive it.
let vre = 0.4
let last_vre = 0
let last_error = 0
let error = 0
foreach target 60.6e-9 4.895e-6
  let vre = 0.4
  let pass = 0
  let error = 1
  let found = 0
  while pass lt 30
    alterparam vre = $&vre
    reset
    op
    let idiode = i(vcopy)
    if idiode le 1e-15
      let idiode = 1e-15
    end
    let error = ln(idiode / ($target / 8))
    if abs(error) lt 0.01
      let found = 1
      break
    end
    let step = -error / 1400
    if pass gt 0
      if abs(error - last_error) gt 1e-9
        let step = -error * (vre - last_vre) / (error - last_error)
      end
    end
    if step gt 0.02
      let step = 0.02
    end
    if step lt -0.02
      let step = -0.02
    end
    let last_vre = vre
    let last_error = error
    let vre = vre + step
    let pass = pass + 1
  end
  let error_mv = (0.4 - vre) * 1000
  if found eq 1
    echo "potential_error_mv = $&error_mv"
  else
    echo "control_amp_alone: the diode current missed $target A / 8"
  end
end
.endc
.end
