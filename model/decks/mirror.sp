* Nantrode model parameters: sense_mirror with the bias block's vcas
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param igate=7.6n
vdd vdd 0 {vdd}

* bias current and the loads of the two bias outputs, as in A1 and A2
ibias vdd ibias 250n
rbias vdd ibias 100meg
xload_a1 ib_a1 ib_a1 vdd vdd sg13_lv_pmos w=2u l=4u
xload_a2 ib_a2 ib_a2 vdd vdd sg13_lv_pmos w=1u l=4u

* gate from a copy of A1's 1:8 driver diode, fed so that ce carries the target
igate 0 gate {igate}
xdrive_a gate gate drive_b 0 sg13_lv_nmos w=6u l=8.66u
xdrive_b drive_b gate drive_c 0 sg13_lv_nmos w=6u l=8.66u
xdrive_c drive_c gate 0 0 sg13_lv_nmos w=6u l=8.66u

* ce through the cell's counter branch from s, which A1 holds at 0.4 V, and
* sum held by A2 at 0.3 V
vs s 0 0.4
rsol s cint 1k
rcnt cint ce 20k
vsum sum 0 0.3

xmirror ce sum gate vcas 0 sense_mirror
xbias ibias gate vcas vm ib_a1 ib_a2 vdd 0 bias
xwire_gate gate 0 cparasitic c=60f
xwire_vcas vcas 0 cparasitic c=30f

* currents into ce and sum, on the instance's pins, which survive extraction
.probe I(xmirror:1) I(xmirror:2)

.control
* The 1:8 replica sets I(ce) only to within tens of percent, because its
* narrow finger carries less current per width, so the drive is corrected
* at each point from the ratio found at the one before. The sweep runs
* downwards, and its vectors live in the constant plot.
setplot const
let points = 15
let ratio = 8
let k = points - 1
while k ge 0
  let current = 60.6e-9 * (4.895e-6 / 60.6e-9) ^ (k / (points - 1))
  let pass = 0
  while pass lt 2
    let drive = current / ratio
    alterparam igate = $&drive
    reset
    op
    let sensed = xmirror:ce#branch
    let copied = xmirror:sum#branch
    let ratio = sensed / drive
    let pass = pass + 1
  end
  echo "mirror_point $&sensed $&copied"
  let k = k - 1
end
.endc
.end
