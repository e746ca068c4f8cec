Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures name the run that made them. All are schematic simulations unless
said otherwise.

Gate drive for M1
-----------------

The plan had A1 drive M1's gate directly or through an nMOS source
follower, chosen by two lookup-table checks (``make size``, which runs
``sizing/drive_check.tcl`` on the tables of ``make lut``). With M1 as
first built (W = 36 um, looked up as one 26 um device) the checks gave
the table below. With M1 as it is now (W = 48 um, looked up as its stack of
three 8.66 um segments) M1 leaks 35.1 nA at VGS = 0 and fast_hot, direct
drive fails by 282 mV and the follower passes by 110 mV, so the decision
stands.

========================================  ==========  ===============
Check                                     Figure      Result
========================================  ==========  ===============
M1 leakage at VGS = 0, fast_hot           38.0 nA
Direct drive: gate at 60.6 nA, fast_hot   17.4 mV
Direct drive: output floor, 2 Vdsat       272 mV      fails by 285 mV
Follower: gate at 4.895 uA, slow_cold     331 mV
Follower: VGS at VSB = 0                  354 mV
Follower: headroom against vdd - 2 Vdsat  112 mV      passes
========================================  ==========  ===============

Direct drive fails by far. The kit's long nMOS has a low threshold (149 mV
at L = 26 um typical, 93 mV at fast_hot), so at W/L = 12, the shape the
plan had in mind, the gate would need about -0.1 V at 60.6 nA and fast_hot.
The follower passes its headroom check only because the tables are taken at
VSB = 0. With its source at M1's gate, body effect and the narrow-width
effect of a 0.3 um device add about 100 mV to its VGS, which leaves little
or nothing. It also fails at the other end, because its current sink must
work with about 30 mV across it at fast_hot, where it has no saturation
left and the follower's output pole collapses.

We drive the gate in current mode instead. A1's output drives a pMOS
transconductor, which feeds a diode-connected 1:8 replica of M1. The gate
then sits wherever M1 needs it, down to 0 V, and A1's output stays between
0.48 V (slow_cold, 4.895 uA) and 1.13 V (fast_hot, 60.6 nA). The loop gain
keeps the form K gm1 Zwe, because the transconductor's gm and the
replica's gm both follow the current. The replica's pole gm1 / (8 Cg)
moves with the crossover, so their ratio stays near 3 over the range.
M1 has W/L = 1.4 to keep its leakage at VGS = 0 below 60.6 nA at fast_hot.
A trial run of the stacked M1 alone gives 24.6 nA of leakage at VGS = 0 and
a gate of 33 mV at 60.6 nA, both at fast_hot.

At fast_hot and 60.6 nA the drive node sits at 1.13 V. With a cascoded
pMOS load, A1's output cascode had only 7 mV across it there, K fell from
37 to 17 (AC gain from re to the drive node at 100 Hz, fast_hot) and the
regulation error rose to 5.8 mV (transfer, fast_hot). The load is now a
plain pMOS mirror, whose 70 MOhm output resistance is still far above Rl.
K at fast_hot is 31 to 36 over the range, and 30 to 34 with the supply at
1.08 V, and the error there is 4.6 mV at most.

M1 longer than the model's range
--------------------------------

The kit's MOS models are fitted for L up to 10 um, and M1 was first drawn
as one 26 um device. M1, M2 and the two 1:8 replicas are now stacks of
three 8.66 um segments. The stack behaves like the long device and leaks
less at fast_hot (14.7 nA against 21.3 nA at VGS = 0, W = 26 um, from a
trial run of both), because each segment keeps its own halo. The lookup
tables first held single devices up to 26 um and looked the stack up as one
of them. They now hold single devices up to 10 um and sweep each stack
shape that the netlists use (2 x 8, 3 x 4, 3 x 8.66 and 6 x 8.66 um) as
series segments. The stack runs 13 to 25 mV higher in VGS and about 30 mV
higher in saturation voltage than a single 26 um device (188 against 157 mV
for M1 at 4.895 uA, ``make size``, typical).

The stack weighs its segments' mismatch unevenly, because the top segment
is saturated and the others are not. At the same 676 um2 the copy error at
60.6 nA went from -1.72 % to -2.48 % at 3 sigma (mismatch bench, typical,
30 samples), against 3 %. M1 and M2 are now 936 um2 (W = 36 um), which
gives -2.20 %, at the cost of a third more gate capacitance. The A1 margin
fell from 78 to 75 deg at typical.

vm loaded by Rl
---------------

With Rl doubled to 1.6 MOhm for a K near 40, the regulation error did not
halve. vm was a 62.5 nA diode, and the current that Rl returns (about
60 nA) moved it by up to 30 mV. vm now comes from a 250 nA diode four
times wider, and the error at typical is -3.9 to +3.0 mV over the range
(transfer bench, typical).

Copy error at 60.6 nA
---------------------

The first cascodes (L = 2 um) gave 0.3 % copy error at 60.6 nA and 0.56 %
at fast_hot. MC1 sees ce at 0.4 V while MC2 sees sum at 0.3 V, and their
drain-induced barrier lowering moved M1's and M2's drains apart by 2 mV,
where M1 has little headroom. Cascodes at L = 4 um brought it to 0.13 %
typical and 0.18 % fast_hot with the single 26 um M1, and to 0.29 % and
0.34 % with the stacked M1 of 936 um2 (transfer, typical and fast_hot).

Cascodes out of saturation at full scale
----------------------------------------

In the first cut vcas came from a 1:8 replica of M1 feeding a dense diode
(0.3 um by 8 um, gm/ID 6 to 7 at full scale). vcas climbed from 0.17 to
0.49 V over the range at typical, much faster than M1's saturation voltage,
so M1's drain sat at 0.25 V at 4.895 uA and MC1 had only 44 to 51 mV
across it against a VDSAT of 111 to 139 mV. At the compliance point (ce at
0.25 V, 4.895 uA, slow_cold) MC1 was 96 mV short of saturation and the copy
moved by 0.367 % between ce at 0.30 and 0.25 V (compliance bench, slow_cold,
schematic). The compliance row passed only on M1's output resistance.

We first worked out how much room there is. PSP's saturation voltage
``vdss`` does not fall below about 4.2 UT, even deep in weak inversion: a
cascode of W/L 40 to 200 reads 0.099 V at slow_cold and 0.124 V at fast_hot
(trial deck, one device at 4.895 uA). M1 is a stack, and it saturates when
its top segment does, so its saturation voltage is the stack's drain voltage
at which the top segment's VDS reaches its ``vdss``. For the landed M1
(W/L 1.4) that is 0.184 V at slow_cold and 0.225 V at fast_hot, at
4.895 uA (trial deck, drain swept). A wider M1 lowers it only slowly
(0.173 V and 0.212 V at W/L 1.85), while its leakage at VGS = 0 and fast_hot
grows in proportion, from 25 nA at W/L 1.4 to 40 nA at 1.85 and 79 nA at
2.8, against the 60.6 nA that M1 must still be able to reach. Shorter
segments raise the threshold through their halos but add drop in the lower
segments, and came out worse. The four devices therefore need about 0.27 V
at slow_cold and 4.895 uA, against the 0.25 V of the compliance point, and
0.34 V at fast_hot against the 0.30 V that ce has at full scale there.
Both cases are out of reach with M1's W/L held by its leakage. We made three
attempts at the best split, each judged by the copy's shift between ce at
0.30 V and at 0.25 V (compliance bench, slow_cold, schematic).

=====================================================  ===========
Attempt                                                Copy shift
=====================================================  ===========
Landed design                                          0.367 %
1. Cascodes at 160 um by 4 um (W/L 40, weak             0.618 %
   inversion), vcas still from the dense diode
2. vcas from a cascode replica over a triode replica    0.079 %
   of M1 (below), M1 at W/L 1.4
3. As 2, with M1 and M2 at W/L 1.85 (48 um)             0.061 %
=====================================================  ===========

Attempt 1 lowers MC1's saturation voltage but leaves vcas too high, so M1
gains the headroom that MC1 still lacks. Attempt 2 mends the tracking. The
vcas branch carries I/8 from the sensing replica xm3 through a diode
connected 1:8 replica of MC1 at a higher current density (xmc5), which sits
on a replica of M1 three times too wide for its current (xm4, gate on the
shared gate). The replica carries a third of its saturation current, so it
runs in triode a little below M1's knee, and xmc5's extra gate drive puts
M1's drain just above it. Attempt 3 is the design as built. Its leakage at
VGS = 0 and fast_hot is 40 nA, and the gate at 60.6 nA sits 16 mV above
vss there (trial deck).

The review of the changed design (row 20 of the design review) found that
the single-finger replica xm3, 6 um wide against M1's 12 um fingers,
carried about a tenth of M1's current rather than an eighth, because a
narrow finger carries less current per width, and by a ratio that moves
with the corner. xm3 now keeps M1's 12 um fingers and scales by length, as
six 8.66 um segments. We first drew the triode replica xm4 and A1's driver
diode the same way, but their gate area grew fourfold and the A1 margin fell
by 10 deg (a1_loop, typical, schematic), so they stay as before. xm4 is one
18 um finger, wide enough that the narrow-finger effect is small, and the
driver diode's ratio sets only the loop gain. With the branch current now a
true eighth, xmc5 went from 32 to 22 times MC1's density, in three 4 um
segments of three fingers, for four times the area of the first replica,
which the review found to set most of vcas's mismatch. At the compliance
point the copy shift is now 0.060 % (compliance bench, slow_cold,
schematic).

We also tried other splits of the vcas branch. A replica gated from vcas
instead of the gate, a deeper triode (six times too wide), and xmc5 at
L = 1 or 2 um each moved the split between the ends of the range but
none improved all three corners at once. The ``compliance_saturation`` row of
our configuration holds the case, with a limit of 0.04 % (a saturated stack
moves the copy by 0.027 % for ce from 0.35 to 0.30 V at slow_cold), and
carries the three attempts as out of reach.

The table below is the saturation margin of each device as built, from
``make saturation`` on the schematic. At full scale every device is
saturated at slow_cold, and at typical all four sit within 2 mV of their
knee (MC2 is 0.5 mV short). At fast_hot the stack needs about
0.34 V against the 0.30 V that ce has at full scale, so M1 and MC1 are 9 and
27 mV short. At 60.6 nA M1's top segment is up to 16 mV short of its
``vdss`` (fast_hot) while MC1 has 130 mV to spare, because the branch cannot
raise vcas at the low end without raising it more at the top.

.. include:: ../records/saturation.rst

Copy current read through a device probe
----------------------------------------

The transfer, mismatch, power and compliance benches read the copy current
as MC2's drain current, ``@n.xdut.xmirror.xmc2.nsg13_lv_nmos[ids]``.
Extraction renumbers devices, so none of them could run on a drawn mirror.
The top is now split into ``nantrode_core``, which holds the blocks and wire
loads with A2's output stage (out) and its feedback end (fb) apart, and
``nantrode``, which ties the two. The benches instantiate the core with both
pins on out and read ``.probe I(xdut:9)``, the current into fb, which at DC
is the current that Rf returns into the copy stack. The A2 loop bench uses
the same core with the injection between out and fb, so the wiring exists
once. Its margins did not move (a2_loop bench, all three corners, against
the former deck on the same netlists).

Both readings on the schematic differ by 4 to 53 pA, at most 0.04 % of
60.6 nA (comparison deck, three corners, Rct at 9.9 MOhm, 1.1 MOhm and
122.6 kOhm). The new reading is the current into the copy stack, which also
carries MC2's drain junction and A2's input gate currents.

===========  =======  ================  ================
Corner       Rct      Copy error, ids   Copy error, fb
===========  =======  ================  ================
typical      9.9 M    0.030 %           0.011 %
typical      122.6 k  0.001 %           0.001 %
slow_cold    9.9 M    -0.028 %          -0.035 %
fast_hot     9.9 M    0.209 %           0.171 %
fast_hot     122.6 k  0.001 %           0.000 %
===========  =======  ================  ================

A probe in the deck costs the saves of the control section: after
``reset`` ngspice keeps only the probe's vector. The benches that read the
copy therefore list their saves as ``.save`` cards, and include the probe
from ``benches/copy_probe.spice``.

Noise above the stretch row
---------------------------

The first cut read 0.45, 0.41 and 0.54 nA rms at typical, slow_cold and
fast_hot (noise bench, schematic) against the 0.3 nA stretch row. The
largest output contributions over 0.1 Hz to 1 kHz at typical were A1's
folding sinks xn1 and xn2 (about 19 uV rms each, almost all flicker), A2's
input pair (about 11.4 uV each) and A1's input pair (about 11 uV). At
fast_hot Rf is only 68 kOhm, which makes A2's noise larger in current terms
but leaves A1's as it is, so both amplifiers had to give.

We made one resizing attempt. A1's folding sinks went to 16 um in two 8 um
segments at gm/ID 13 (128 um2 each), its input pair to 64 um by 8 um and its
pMOS load to 16 um by 8 um. A2's input pair went to 48 um by 4 um (gm/ID
29), its folding sinks and output sink to 26 um in three segments at
gm/ID 14, and its top mirror to L = 8 um. The larger input pair and the
longer top mirror cost A2 about 14 deg of margin at fast_hot, which a
3.5 pF Miller capacitor (from 2.5 pF) won back. Quiescent power went from
10.04 to 10.2 uW (power bench, typical).

===============================  ======================  ======================
Row (schematic)                  Before                  After
===============================  ======================  ======================
Noise, nA rms (typ/slow/fast)    0.447 / 0.409 / 0.542   0.247 / 0.237 / 0.283
A2 margin, deg                   69.6 / 74.5 / 63.5      64.4 / 69.4 / 58.5
A1 margin, deg                   74.2 / 73.3 / 75.4      67.1 / 65.9 / 69.0
===============================  ======================  ======================

The figures after are from the noise, a2_loop and a1_loop benches with the
long devices already stacked (next section) but before the mirror and vcas
changes of the section above. The stretch row now holds at every corner.
A1's gain K from re to its drive node is now 27 to 39 at fast_hot (lowest
at 60.6 nA), 43 at typical and 46 at slow_cold (AC gain at 100 Hz, trial
deck, extracted mirror and A2).

Long devices of A1 and A2
-------------------------

The noise attempt first drew A2's folding sinks, its bias diode and its
output sink as single devices at L = 26 um, and A1's sinks at 16 um,
outside the length range that we hold the models to. They are now stacks
of three 8.66 um and two 8 um segments, with the diodes stacked the same
way. Every figure moved by less than 0.5 deg or 0.001 nA (noise, a1_loop,
a2_loop, transfer, power and startup benches, three corners, schematic),
and each top segment keeps 30 to 71 mV of saturation margin (trial deck).

Gate capacitance of the replicas
--------------------------------

Drawing the vcas branch's triode replica xm4 and A1's driver diode with
M1's 12 um fingers at twice the length made their gate area four times
larger, and with it the load on the gate. The A1 margin fell from 67 to
57 deg at typical (a1_loop, schematic). Only the sensing replica xm3 is
drawn that way now, and the margin is 64 deg at typical and 63 deg at
slow_cold.

Drawing the blocks
------------------

A few traps of the kit's PCells and of the flow cost runs while drawing
``sense_mirror`` and ``tia_amp``.

- The nmos PCell's source and drain strips are 0.16 um wide, too narrow for
  a Via1, so they are widened to 0.29 um under each via.
- Where substrate-tie strips cross the tie ring their contacts must stay
  apart, or Cnt.b fails.
- A stack of series segments can be drawn as one nmos PCell with ng set
  to the segment count and its inner strips left open. Magic extracts it as
  series devices. Where a stack has two fingers in parallel (ng = 2 in the
  schematic) the inner nodes of both rows must be joined, because netgen
  merges parallel devices but not parallel series chains.
- A2's ib pin is a pMOS diode, so its 250 nA is pulled out of the pin. A
  block bench that pushed it in left A2 unbiased.
- ``gds2_write_timestamps = False`` keeps the GDS byte-identical from one
  build to the next.

The mirror is drawn as four rows of six single-finger units in a checkerboard
whose upper half is the point reflection of the lower, so that M1, M2 and
every segment of each share one centroid, with a dummy at each row end. The
cascodes sit in a row below and a row above, in four-finger units (ABAB over
BABA). Three substrate-tie rows run through the array, and a tie ring
surrounds it, which keeps every N+ area within 12.7 um of a tie (script's
own figure). The extracted wiring is symmetric to 0.02 fF on d1 and d2 and
exactly on ce and sum.

Drawing A1 and the bias block
-----------------------------

``control_amp`` and ``bias`` are drawn in the same way as the mirror and A2,
and both passed LVS on their first build. A1's input pair is eight two-finger
units in the order ABBABAAB with a dummy at each end, and the folding sinks
and the load pair are interdigitated the same way, so that each pair shares
one centroid (the script prints the offsets, all zero). The folded
cascodes xnc1 and xnc2 sit side by side, 2.3 um apart in centroid, because
a cascode's mismatch adds little to the offset. The bias block puts
the reference diode, both 250 nA outputs and the vm unit in one row in the
order vm, a1, n0, a2, a2, n0, a1, vm, and the vcas branch in a second row.
The worst N+ lies 9.5 um (control_amp) and 12.0 um (bias) from a substrate
tie (``make rules``). These failures cost runs:

- The kit's rppd PCell takes ``l`` as the length of each of its ``b + 1``
  segments, as the model does, so Rl (``l = 190u``, ``b = 15``) is sixteen
  190 um segments, about 1.57 MOhm. Its 191 um length sets A1's width of
  218 um.
- Rl's dummy strips at the 0.18 um segment space failed drc (Sal.e, Rppd.a,
  Rppd.c, Rppd.e), because Rl's salicide block reaches 0.2 um past its poly
  and cut into the dummies' heads. The dummies now sit 0.4 um off Rl. drc
  then failed on notches (pSD.b, EXTB.b, EXTB.c, Sal.d) that the separate
  PCells' implant boxes left between them, so one pSD box and one EXTBlock
  box now cover the whole band.
- A1's block bench first searched re to a relative tolerance of 1e-4 in the
  diode current and never converged. The diode current rises about
  fourfold for each mV of re, and ``alterparam`` passes only six digits, so
  the search now stops at 1 % of the current, a few uV of re.
- The bias block's bench first asked for a gate above 0.1 V as a sanity
  check and printed nothing at fast_hot and 60.6 nA, where the replica's
  gate sits at 0.042 V. The check is now 0.02 V.

Circuit faults on a drawn A1
----------------------------

With ``control_amp`` drawn, the first full run failed both planted circuit
faults (``a1_rl_tenfold`` and ``a1_pair_length``): "no item went from pass to
fail". Both patched only ``netlist/control_amp.spice``, which no bench
simulates any more, because every bench now takes A1 from its extracted
layout. Each fault now patches the layout script with the schematic, as a
designer who changed a size in both would, and the fault entry redraws the
block with ``make -B build/gds/control_amp.gds``. Under the patched layout
the A1 margin falls to -17.8 deg at slow_cold, the potential error reaches
-37.3 mV at fast_hot, and the model's potential offset moves from +1.95 to
-27.8 mV (model bench at typical on the patched copy, extracted core).

Bias outputs above 250 nA
-------------------------

The bias block's own bench found that its 250 nA outputs deliver 13 to 35 %
more into A1's and A2's bias diodes (+15 % at slow_cold, +26 % at typical,
+35 % at fast_hot, schematic and extracted alike). The reference diode xn0
sits at 0.24 V while the outputs' drains sit near 0.7 V under the pMOS
diodes, and in weak inversion at L = 4 um that drain step lowers the
outputs' threshold enough to raise their current by that much. With both
drains held at the diode's voltage the copy is exact to 0.003 %. Every
bench simulates the real currents, so every row is met with them, and the
quiescent power of 10.2 uW includes them. We kept the circuit as it is.
The bias block's row (``unit_error``) holds the copy with equal drain
voltages to 2 %, so that a drawing fault shows, and the bench logs the
figure into the diodes beside it.

Narrow-range margin and C2
--------------------------

In the narrow range the sum node sees R1 + R2 = 400 kOhm, so its pole with
the sum node's capacitance falls four times lower than in the wide range.
With equal time constants (C2 = C1 / 3, a 14.5 um square) the narrow-range
A2 margin was 46.8 deg at fast_hot, and with C2 left out 45.3 deg
(a2_loop_narrow bench, schematic). C2 is sized from the loop instead:
3 pF (44.3 um square) gives 55.6 deg on the schematic and 51.9 deg on the
extracted block, where R2's six strips add their wiring to sum. A larger C2
buys little (4.6 pF gives 57.2 deg on the schematic). With C2 left out of
the drawn block the margin falls to 40.9 deg at fast_hot (planted fault
``narrow_c2_missing``, patched copy, extracted core).

S's gate current in the wide range
----------------------------------

The first full run with the narrow range in place read the copy error at
60.6 nA and fast_hot as 1.08 %, against 0.19 % before. S is on in the wide
range with its gate at vdd and both of its terminals at 0.3 V, and at
1.02 V across its 12 um by 0.13 um gate PSP gives 0.80 nA of gate
tunnelling current at fast_hot (0.071 nA at typical, 0.006 nA at
slow_cold, one device in a trial deck). All of it lands on sum, and A2
returns it through R1, so out reads 0.8 nA less than the copy. It is an
offset, not a gain or linearity error, and it matters only near 60.6 nA.
The plan's review counted S's leakage when off (about 6 pA) but not its
gate current when on. S's on-resistance and its gate current both scale
with its gate area at minimum length, so a narrower S trades one for the
other: by this estimate a quarter of the width would bring the copy error
under the 0.5 % stretch row but raise the on-resistance to about 720 Ohm at slow_cold.
We kept S at the plan's 180 Ohm for that run. The binding copy_error_low
row held at 1.08 % against 2 %, and the copy_error_low_stretch row, met
before, was missed at fast_hot.

The fix moved the switching off sum. R1 and R2 now run in series from sum
(sum, R1, the junction, R2, the far end), and A2's output stage drives a
node of its own, force, which reaches the junction (wide range) or the far
end (narrow range) through a force switch. out is taken from the same end
through a sense switch that carries no DC current. All four switches are
transmission gates at out's level, so their on-resistance leaves the
transfer and their gate current lands on force or on the driven end, which
A2 forces. In the narrow range only the off pair at the junction reaches
sum, through R1, a few pA. The copy error at 60.6 nA is 0.194 % at
fast_hot again (``signoff run signoff/nantrode.toml``, extracted core), and
the stretch row is met at every corner. The force switches (8/0.13 um nMOS
with 16/0.13 um pMOS) have 4.1 kOhm at worst near 0.55 V at slow_cold, and
their drop comes off out's headroom: 1.55 mV at 4.895 uA (tia_amp_alone,
force_drop). The sense switches (2/0.13 um with 4/0.13 um) put a pole at
3.6 MHz with 2 pF, far above A2's crossover near 0.4 MHz.

Range ratio under mismatch with 2 um halves
-------------------------------------------

The first whole run with the force and sense switches missed
range_ratio_mismatch at 3.945 to 4.047 on the extracted core. A trial run
of 100 seeds put the ratio's sigma at 0.0141, of which the resistors give
0.0115. The rest (about 0.22 % sigma, mean -0.06 %) is the mirror's gain,
which changes with the current, since the two slopes are fitted over
different current spans. The earlier 3.969 to 4.023 came from a kind set of
30 seeds. R1 and R2 are now 3 um by 107 um halves, 2.25 times the area,
with R2's halves 0.1 um longer to centre the ratio under mismatch at 4. The
row reads 3.979 to 4.027, and the narrow margin fell by about 1 deg to
51.1 deg at fast_hot. tia_amp grew to 233.1 um by 157.5 um.

Other failures while moving the switches
----------------------------------------

At one counter resistance of the compliance search the operating point gave
up gmin stepping, the transient operating point that followed put ce at
0.89 V, and the search printed no figure. The compliance deck now sets
gminsteps=50, and the figure is back at 0.0604 %. The first overrange deck
ended its window at the run's last point, where meas fails, so the deck
runs to 121 us. Single-finger range inverters failed LVS, because a
0.13 um gate bar holds no contact, so they have two fingers. Overrange
recovery is slow but inside its row: when the range changes the junction
jumps to the rail and sum overshoots to 0.70 V, A2 slews for about 6 us,
and A1 restoring M1's gate after M2's change of state makes the rest, about
20 us at typical.

Range switch in the decks
-------------------------

The first narrow-range deck read 99.9 kOhm for the narrow range:
``alter vhigh_gain dc = ...`` was undone by the ``reset`` that each new
Rct needs. The range is now a deck parameter (``high_gain_v``) set with
``alterparam``, which outlasts ``reset``. In the range-change deck the
settled out of each range, taken from two operating points, was gone once
the transient made a new plot, so the values are carried in string
variables. Adding high_gain to the top moved fb from pin 9 to pin 10 of
``nantrode_core``, so the copy probe reads ``I(xdut:10)`` now.

The own tests of the two new measures found two faults in them. The range
ratio's guard on the spread of the wide currents let rounding noise
through when all currents are equal, and printed a ratio of noise over
noise, so the guard is now the span of the currents. The range-change
measure went on as if out had settled when its window ended at the run's
last point, because the failed ``meas`` left the old value of its vector,
so the vector is cleared before the ``meas``.

Parallel drawings
-----------------

With three planted faults each redrawing a block, two fault builds failed
at once with "No such file or directory: '/tmp/via_stack_code_pre.py'".
The kit's PCell library writes and deletes fixed file names in the
system's temp folder while it loads, so two KLayout drawings that start
together race. ``layout/kit.py`` now gives each process a temp folder of
its own. The four GDS are byte for byte the same as before, and
``make -j4 -B layout`` draws them side by side.

Main job on a fresh clone
-------------------------

``make`` on a fresh clone stopped with "there is no file
build/gds/sense_mirror.gds" for every row, because the transfer target did
not build the layouts that it simulates and only ``.ci/run`` called
``make layout`` first. Every target that simulates now names the drawn
blocks' GDS as prerequisites, and ``.ci/run`` runs ``make`` before any
other target on its clean clone.

Own rule check and the kit's deck
---------------------------------

Our own check measures LU.b and the wide-line spacing rules as the
specification states them (``make rules``). On the drawn blocks the worst
N+ lies 12.7 um (sense_mirror), 9.5 um (control_amp), 14.8 um (tia_amp)
and 12.0 um (bias) from a substrate tie, and no space beside a wide line is under its limit. While planting a
layout fault we found that the kit's KLayout deck, which signoff's drc
runs, does not measure the space between two lines that are both wide: its
own edge shields each wide line from the measurement. The mirror with its
Metal2 tracks 0.22 um apart passes signoff's drc, although the tracks are
wider than 0.39 um and need 0.24 um, and our check fails it on M2.e
(signoff run with --only drc and rule_check.py on a patched copy). That
case is the planted fault ``mirror_track_space``, and our check runs in CI
in front of the sign-off.

Bench measures
--------------

Two ngspice traps cost runs. A vector made with ``let`` lives in the
current plot, so a value taken after one ``op`` is gone after ``reset`` and
the next ``op``: the mismatch bench prints each point before the next one.
``echo`` does not join a variable to following text, so the figure names
are held whole in variables.
ngspice's ``if`` compares numbers only: in the step deck ``if $way eq up``
took each loop word for a vector name, warned that it did not exist and ran
the same branch for both steps. The loop now runs over the switch's state
(1 and 0) and names the step from it. ``wrdata step_$way.dat`` failed the
same way, since ``$way.dat`` is read as one variable name, so the files are
named without an extension.

The measures shared by several benches live in ``benches/measures/`` and are
run with ``source``. A sourced file with an ordinary title line is loaded as a
new, empty circuit, and the bench's next ``reset`` then simulates nothing, so
each measure file starts with ``*ng_script``, which ngspice runs as a command
script. A test checks the header and that the caller's circuit still runs.

Resistor noise in .noise
------------------------

The kit's rhigh and rppd run through an OSDI model, so we checked that
they are not silent in ``.noise``. The 100 kOhm Rf alone, from 1 Hz to
1 kHz at typical, gives 1.287 uV rms at its terminals, which is its thermal
noise sqrt(4 k T R B) to four digits (trial deck, typical).

Assembling the macro
--------------------

The plan expected LVS of the whole macro against ``nantrode`` to work
with the estimated wire loads in place, since they are the kit's
``cparasitic``. signoff's LVS refuses them as ideal elements that can't be
drawn (``signoff run signoff/nantrode_macro.toml --only lvs``: "the
schematic holds ideal elements"). ``nantrode`` is now the drawn macro's
own schematic, the four blocks wired with fb tied to out and no wire
loads, and ``nantrode_core`` keeps the same blocks with the estimated
loads for the benches. LVS of the macro then passed at the first run.

The first wire-load run on the extracted macro gave 23.4 fF of wire on
the bias line ib_a2 against its 20 fF estimate, because its strap leaves
A2 through about 96 um of A2's own strap channel, 0.6 um from A2's vdd
strap, before it reaches the channel. Every other net stayed under its
estimate. The estimate of ib_a2 in ``nantrode_core`` is now 30 fF, the
check was left as it was, and every row of the potentiostat was run
again with the new load.


Converter: segments as a thermometer
------------------------------------

The first cut of the SAR logic drove the three MSB segments in binary groups
(bit 11 on segments 0 to 3, bit 10 on 4 and 5, bit 9 on 6). At the code
2047 to 2048 transition that swaps four segments for three and the binary
bits, so the DNL there carries the mismatch of 2048 units, and the
segments buy nothing. The logic now puts the first n segments on vrefh for
a trial value n of code[11:9], so every major transition swaps one segment
for the binary bits. The self-checking bench checks that the segments on
vrefh are always the first ones, and fails on the binary grouping.

Converter: the operating point before the logic's first event
--------------------------------------------------------------

d_cosim gives every output as 0 until the logic's first event, so the
operating point of the first deck had track and sample low: the plates on
the references, vin isolated and the top plate floating. When reset then
raised track, the plates shared their charge with the filter capacitor and
pulled vin from 0.53 V to 0.36 V, which the filter takes milliseconds to
recover, and the first code came out 819 LSB low (adc_code, typical). The
logic's wrapper for d_cosim now gives sample and track inverted, and
nantrode_adc takes them through inverting bridges, so the state before the
first event is the array tracking vin with the top plate at vcm.

At an input of 0.8 V the operating point then failed every gmin and source
stepping with ngspice's 100 iterations, and the transient started from a
state with vin at 0.32 V. The converter's configuration sets itl1=1000. A
conversion of 0.26 V later stopped with its timestep too small when the
latch fired, and went through once chgtol came down from 10 fC to 0.1 fC:
a unit capacitor holds about 1 fC, under the default charge tolerance.

Converter: gate tunnelling into vin
-----------------------------------

Through the anti-alias filter's 20 MOhm every picoampere into vin is 20 uV.
With 0.5 um and 1 um input switches and 2 kOhm reference switches, the
gates of the switches on the 17 plates passed 138 pA out of vin at 0.99 V
and 54 pA into it at 0.26 V (operating points, typical): the pMOS input
switches tunnel from their channel at vin to their gate at 0 V, and the
reference switches through their drain overlap. The code error went from
+7 LSB at 0.26 V to -16 LSB at 0.99 V. Every switch on a plate is now the
narrowest device, 0.15 um by 0.13 um (22 kOhm reference switches at
slow_cold, so a segment settles with 25 ns), and the leak at 0.3245 V fell
to 3 pA. The leak grows at fast_hot, where the code error rows are not met
yet (signoff/pending).

Converter: anti-alias filter
----------------------------

One pole near 470 Hz (20 MOhm into 8 pF and the tracking array) left
70 uV rms of out's noise at vin at 4.895 uA and typical, against 50 uV,
because out's noise peaks at 9 uV/sqrt(Hz) near 40 kHz, above the review's
4 uV/sqrt(Hz). Two poles (10 MOhm into 8 pF, then 10 MOhm into 8 pF and
the array) give 37 uV (adc_out_noise, typical). Their dominant time
constant is about 0.43 ms, so vin takes several milliseconds to settle to
half an LSB after a range change.

Converter: benches
------------------

ngspice cannot restart d_cosim: after reset and a second transient the logic
gave no event, so every deck with the logic runs one transient, and the
nine inputs of the code error are nine runs of one deck (signoff's at). The
array's sampled noise was first read as top less vin, which counted 177 uV:
above the input switches' poles the plates part from vin, so their own
wideband noise showed in that difference but not in the charge that the
array holds. The noise bench now reads the unit-weighted mean of the plates
less top. The first settling bench held the top plate at vcm through
1 GOhm instead of the comparator's reset switch, which put the array in
series with an 8.9 ms time constant and stretched vin's settling threefold;
the bench now has the comparator with sample high.

Converter: simulator tolerances
-------------------------------

The settling bench took about 15 min at typical against 1 to 2 min at the
other corners, and read vin 0.52 LSB off its settled value at typical
while the slowest corner read 0.08. ngspice's counts showed 19 Newton
iterations a time step, and removing parts in turn put the cause on the
top plate held by the reset switch: the kit's MIM model puts 55 mOhm in
series with each unit, so top meets 4100 branches of 18 S, whose currents
carry a few pA of rounding, and against ngspice's default current
tolerance of 1 pA Newton never settled there. vin wandered by about
80 uV, which is reltol times its level, and the residual was that
wandering, not the filter. With a current tolerance of 10 pA in the
settling deck a way takes under a minute at typical with 2 iterations a
step, and the residual reads at most 0.20 LSB at every corner; the two
ways are now two runs. The same tolerance for the whole converter found
an operating point for the two mismatch samples of the whole chain that
had none, but then one sample of the comparator's offset search and one
of the chain stopped with their timestep too small, so it stays in the
settling deck and the chain's deck (below).

ngspice lowers its truncation tolerance trtol from 7 to 1 for the whole
circuit whenever an XSPICE device is present, and d_cosim is one, so the
conversion decks took twice the time steps of the analog default (8154
against 4509 for one chain conversion at 60.6 nA and typical, code 309
against 308 with the ideal code 307). The converter's configuration sets
ngspice's xtrtol back to 7. Under it two more mismatch samples of the
chain (seeds 11 and 27) stopped with their timestep too small at a
reference switch, so the chain's mismatch row had no figure. A current
tolerance of 10 pA in the chain's deck alone, with xtrtol at 7, gave codes
for seeds 11, 24, 25 and 27 (315, 298, 313 and 311), but seed 8 then
stopped with its timestep too small at 17.1 us, when the latch fires on
the last bit with 0.8 mV at its input, and a 20 % hysteresis on the
logic's input bridges left that stop where it was. The chain's deck now
sets both its own: the current tolerance of 10 pA and trtol 1. All 45
runs give a code (``signoff sim`` of adc_chain, every corner and the 30
seeds), and the mismatch row reads 294 at the mean less 3 sigma against
at least 1. The chain's codes moved by up to 2 LSB against the runs at
trtol 7 (typical -1 to +2 against 0 to +1 LSB), so the simulator's
tolerances alone move a code by that much. The group-weight bench reset the
circuit for each of its 17 groups, re-reading the 4100 units each time;
it now alters the sources in place, and gives the same weights to the
twelfth digit.

CI time
-------

With the converter's configuration, ``.ci/run`` took 30 min 51 s on the CI
machine, past its 30 minutes. The sign-off's run folders showed three
costs that bought nothing. The narrow, transfer and model benches took one
operating point for each of 15 resistances, and each began from nothing
and stepped gmin: 31 of them made the narrow bench 52 s a run, 33 runs with
its mismatch samples. They now sweep a conductance that stands for the
cell's charge-transfer resistance by one DC analysis a range (each point
starting from the one before), over the same 15 log-spaced values: 8 s a
run, and the figures agree to the fourth digit (narrow, transfer and model
at typical). The overrange and range-change benches ran ``tran 5n 121u``,
whose largest step is then 5 ns, 24000 points; steps of at most 50 and
20 ns give the same recovery and settling to 0.1 ns and 0.01 us at a
seventh and a third of the time. The group-weight bench took an operating
point before each AC analysis, which takes its own, and Newton from the
start failed at each before gmin stepping converged; without the first and
with gmin stepping at once it takes 11 s against 49 s at typical, for the
same weights to the eleventh digit.

Converter: comparator
---------------------

The first preamplifier (input pair of 20 to 32 um2, small latch devices)
gave an offset of 1.74 mV sigma (mean and 3 sigma 5.2 mV), mostly the pair
and the latch's offset over a preamplifier gain near 6. The input pair is
now 64 um2, the latch inputs 8 um2, the cross-coupled pairs 1 um2 and the
load drop 0.44 V (gain 8.6), and sigma is 0.61 mV (adc_comparator_offset,
30 seeds at typical). When sample falls the preamplifier turns on after
the reset switch has opened, and its input gate took 22 fC off top (2.7 mV
on 8 pF); a 19 fF MIM from sample's inverse returns that charge, leaving
+64, +94 and -181 uV at typical, slow_cold and fast_hot. A wire load on
comp alone read as 0.39 mV of offset, so the output buffer has an equal
twin on the latch's other side. The noise bandwidth from an .ac pole was
13 % narrow, because with compare held high the latch sits metastable and
loads the outputs differently, so the time constant is now taken from the
transient, and the .noise sweep runs at 100 points a decade so that it
ends within 2.3 % of the band.

The logic's d_cosim ports carry at most 32 bits through Icarus, and a 35-bit
output port lost its end bits, so the logic's outputs leave as two ports
that d_cosim joins into one vector.
