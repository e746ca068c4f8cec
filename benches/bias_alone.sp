* bias alone: copy error of the two 250 nA outputs
.param iset=60.6n
vdd vdd 0 {vdd}

* gate from a copy of A1's driver diode
igate 0 gate {iset / 8}
xrep_a gate gate rep_b 0 sg13_lv_nmos w=6u l=8.66u
xrep_b rep_b gate rep_c 0 sg13_lv_nmos w=6u l=8.66u
xrep_c rep_c gate 0 0 sg13_lv_nmos w=6u l=8.66u

* reference current, read where it enters the diode
ibias vdd feed 250n
rbias vdd feed 100meg
vref feed ibias 0

* outputs held at the diode's own drain voltage
eheld_a1 held_a1 0 ibias 0 1
vout_a1 held_a1 ib_a1 0
eheld_a2 held_a2 0 ibias 0 1
vout_a2 held_a2 ib_a2 0
xdut ibias gate vcas vm ib_a1 ib_a2 vdd 0 bias

* a second copy into the pMOS diodes that A1 and A2 present, for the log
iload vdd load_feed 250n
rload vdd load_feed 100meg
vload_ref load_feed load_ibias 0
xload_a1 load_a1 load_a1 vdd vdd sg13_lv_pmos w=2u l=4u
vload_a1 load_a1 load_ib_a1 0
xload_a2 load_a2 load_a2 vdd vdd sg13_lv_pmos w=1u l=4u
vload_a2 load_a2 load_ib_a2 0
xload load_ibias gate load_vcas load_vm load_ib_a1 load_ib_a2 vdd 0 bias

.control
* The 100 MOhm source adds a few nA, so the outputs are compared with the
* current that the diode really carries. Into the loads the outputs sit
* near 0.7 V against the diode's 0.24 V, which adds 13 to 35 %. That comes
* with the circuit and not with the drawing, so it is logged and not judged.
foreach current 60.6e-9 4.895e-6
  alterparam iset = $current
  reset
  op
  let iref = i(vref)
  let error_a1 = 100 * (i(vout_a1) / iref - 1)
  let error_a2 = 100 * (i(vout_a2) / iref - 1)
  let vg = v(gate)
  let vc = v(vcas)
  let load_a1 = 100 * (i(vload_a1) / i(vload_ref) - 1)
  let load_a2 = 100 * (i(vload_a2) / i(vload_ref) - 1)
  * the diode must carry the fed current and the gate replica its own
  if iref gt 240e-9 and iref lt 270e-9 and v(ibias) gt 0.05 and vg gt 0.02 and vg lt v(vdd)
    echo "unit_error_pct = $&error_a1"
    echo "unit_error_pct = $&error_a2"
    echo "bias_alone: at $current A, gate $&vg V, vcas $&vc V, into the loads ib_a1 $&load_a1 % and ib_a2 $&load_a2 % off"
  else
    echo "bias_alone: no operating point at $current A"
  end
end
.endc
.end
