Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures name the run that made them. All are schematic simulations unless
said otherwise.

Gate drive for M1
-----------------

The plan had A1 drive M1's gate directly or through an nMOS source
follower, chosen by two lookup-table checks (``make size``, which runs
``sizing/drive_check.tcl`` on the tables of ``make lut``):

========================================  ==========  ==========
Check                                     Figure      Result
========================================  ==========  ==========
M1 leakage at VGS = 0, fast_hot           27.4 nA
Direct drive: gate at 60.6 nA, fast_hot   29.7 mV
Direct drive: output floor, 2 Vdsat       272 mV      fails by 273 mV
Follower: gate at 4.895 uA, slow_cold     361 mV
Follower: VGS at VSB = 0                  354 mV
Follower: headroom against vdd - 2 Vdsat  82 mV       passes
========================================  ==========  ==========

Direct drive fails by far. The kit's long nMOS has a low threshold (149 mV
at L = 26 um typical, 93 mV at fast_hot), so at W/L = 12, the size the plan
had in mind, the gate would need about -0.1 V at 60.6 nA and fast_hot. A
follower passes its headroom check only because the tables are taken at
VSB = 0. With its source at M1's gate, body effect and the narrow-width
effect of a 0.3 um device add about 100 mV to its VGS, which leaves
about -18 mV. It also fails at the other end, because its current sink
must work with about 30 mV across it at fast_hot.

We drive the gate in current mode instead. A1's output drives a pMOS
transconductor, which feeds a diode-connected 1:8 replica of M1. The gate
then sits wherever M1 needs it, down to 0 V, and A1's output stays between
0.48 V (slow_cold, 4.895 uA) and 1.14 V (fast_hot, 60.6 nA). The loop gain
keeps the form K gm1 Zwe, because the transconductor's gm and the
replica's gm both follow the current. The replica's pole gm1 / (8 Cg)
moves with the crossover, so their ratio stays near 4 over the range.
M1 is W/L = 1 (26 um by 26 um) to keep its leakage at VGS = 0 below
60.6 nA at fast_hot.

M1 longer than the model's range
--------------------------------

The kit's MOS models are fitted for L up to 10 um, and M1 was first drawn
as one 26 um device. M1, M2 and the two 1:8 replicas are now stacks of
three 8.66 um segments. The stack behaves like the long device and leaks
less at fast_hot (14.7 nA against 21.3 nA at VGS = 0, W = 26 um, from a
trial run of both), because each segment keeps its own halo. The sizing
script still looks the stack up as one 26 um device.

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
typical and 0.18 % fast_hot with the single 26 um M1, and to 0.28 % and
0.33 % with the stacked M1.

Bench measures
--------------

Two ngspice traps cost runs. A vector made with ``let`` lives in the
current plot, so a value taken after one ``op`` is gone after ``reset`` and
the next ``op``: the mismatch bench prints each point before the next one.
``echo`` does not join a variable to following text, so the figure names
are held whole in variables.
