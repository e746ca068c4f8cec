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
built (W = 36 um, L = 26 um) the checks give:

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
trial run of both), because each segment keeps its own halo. The sizing
script still looks the stack up as one 26 um device.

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

Bench measures
--------------

Two ngspice traps cost runs. A vector made with ``let`` lives in the
current plot, so a value taken after one ``op`` is gone after ``reset`` and
the next ``op``: the mismatch bench prints each point before the next one.
``echo`` does not join a variable to following text, so the figure names
are held whole in variables.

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
