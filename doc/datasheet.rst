Nantrode datasheet
==================

Nantrode is a current-mirror potentiostat for a three-electrode glucose
sensor, built on IHP SG13G2 from sg13_lv devices, rppd and rhigh resistors
and MIM capacitors. It holds the working electrode 0.6 V above the
reference electrode and turns the sensor current, from 60.6 nA to
4.895 uA, into a voltage at a nominal 100 kOhm, so that
``out = 0.3 V + 100 kOhm x I``. With the input ``high_gain`` at vdd the
transimpedance becomes 400 kOhm, so that a sensor whose current stays
below 1.2235 uA fills the same 0.49 V above 0.3 V (the narrow range). It
runs from 1.08 to 1.32 V and from 0 to 70 C. There is no trim, so every
error below is untrimmed.

The control amplifier A1 servoes the reference electrode to 0.4 V by setting
the current that the counter electrode sinks through M1. A cascode mirror
copies that current into M2, and the transimpedance amplifier A2 holds the
copy's drain at 0.3 V and returns the copy through its rhigh feedback
resistor R1, and through R1 and R2 in the narrow range. A1 drives M1's gate in current mode, through a pMOS
transconductor into a diode-connected 1:8 replica of M1, because the kit's
long nMOS needs a gate near 0 V at 60.6 nA at the fast, hot corner. The
cascode gate vcas comes from a replica branch (a 1:8 replica of the cascode
over a triode replica of M1), so that M1's drain follows the stack's
saturation voltage over the range.

Block diagram
-------------

::

   we (bench 1.0 V, 100 Ohm) ==[ Rct || Cdl ]== re --1k--[ 20k || 10n ]-- ce
                                                |                          |
               setpoint 0.4 V ---(-)            |                         MC1
                          re ----(+) A1 -- drive -> xpd --> gate --+------M1
                                   control_amp    xmd (1:8) -------+       |
                                                                  M2      vss
                                                                   |
                                                 sense_mirror     MC2 -- sum
              vref_tia 0.3 V --(+) A2 -- force --+--[F wide]---- junction --[S wide]--+
                             sum (-)             +--[F narrow]-- far ------[S narrow]--+-- out
     sum --+--[ R1 100k || C1 1p ]-- junction --[ R2 300k || C2 3p ]-- far
           (R1's end fb is tied to sum in the macro; F force and S sense switches are
            transmission gates, F and S wide on with high_gain at vss)
     ibias 250 nA --> bias: plain mirrors to A1 and A2, vm replica,
                      vcas branch (xm3 1:8 sense, xmc5 cascode replica, xm4 triode replica)

Ports
-----

========  =========  ====================================================
Port      Direction  Function
========  =========  ====================================================
vdd       supply     1.08 to 1.32 V
vss       supply     ground
re        input      reference electrode, sensed by A1's input pair
ce        output     counter electrode, sunk by the mirror
setpoint  input      0.4 V, the reference electrode's target
vref_tia  input      0.3 V, A2's reference and the copy's drain voltage
ibias     input      250 nA into the pin
high_gain input      vss selects 100 kOhm (60.6 nA to 4.895 uA), vdd
                     selects 400 kOhm (60.6 nA to 1.2235 uA)
out       output     0.3 V + 100 kOhm x sensor current (400 kOhm with
                     high_gain at vdd), drives 2 pF
========  =========  ====================================================

The working electrode is held by the system at 1.0 V through 100 Ohm,
outside the IP. high_gain is a logic input with no pull and must be driven
to vdd or vss. Its inverter inside A2 draws no static current.

Operating conditions
--------------------

=====================  =====================================================
Condition              Range
=====================  =====================================================
Supply                 1.08 to 1.32 V
Temperature            0 to 70 C
Sensor current         60.6 nA to 4.895 uA, 60.6 nA to 1.2235 uA in the
                       narrow range
Cell                   Rct 9.9 MOhm to 122.6 kOhm with 10 nF, counter branch
                       1 kOhm and 20 kOhm with 10 nF
References             0.4 V and 0.3 V through 1 kOhm
Bias                   250 nA into ibias, 100 MOhm source resistance
Load on out            2 pF
=====================  =====================================================

The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C,
wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives).

Results
-------

The table below holds the worst figure of every row of the specification
and of our own configuration at each corner, from ``signoff run
signoff/nantrode.toml``. Every bench simulates all four blocks
(``sense_mirror``, ``control_amp``, ``tia_amp`` and ``bias``) as their
extracted layouts (capacitance only), with estimated wire loads between the
blocks. The mismatch
rows are 30 fixed seeds at typical, each printed as mean less and mean
plus 3 sigma, of which the table gives the one nearer its limit. The
model_agreement row compares the real-number model with the transistors.
A row that the specification states at one corner only reads "not stated"
at the others.

.. include:: ../records/results.rst

Every binding row is met at every corner on the extracted core, with
high_gain at vss. The mismatch rows read -1.10 to +1.39 % (copy at
60.6 nA), -0.51 to +0.61 % (copy at 4.895 uA), +1.4 to +4.7 mV (potential
at 60.6 nA) and -5.1 to -1.7 mV (potential at 4.895 uA). The stretch rows
on the copy error and on the noise are met: 0.19 % at 60.6 nA and
0.27 nA rms, both at fast_hot. The copy-error stretch row was missed
(1.08 %) while a range switch sat on sum, whose gate current at 70 C and
1.32 V A2 returned through R1. The range switches now sit at out's end of
the feedback, where no gate current reaches sum (design notes, section
"S's gate current in the wide range").

Our own row ``compliance_saturation`` is missed: with ce forced to 0.25 V
at 4.895 uA and slow_cold the copy moves by 0.060 % against the 0.04 % that
a saturated stack allows, because MC1 is 33 mV short of saturation there.
Analysis and three recorded attempts show it out of reach (design notes,
section "Cascodes out of saturation at full scale", and
``records/compliance/``). The locked compliance row itself, the copy error
at that point, reads 0.060 % against 2 %.

The model bench took these parameters at typical from its own block runs
(the mirror alone, A2 alone in each range, A1 with the mirror as its
sink): copy gain 0.99997, copy offset -0.38 nA, transimpedance
99.976 kOhm with an A2 offset of 0.132 mV, 399.83 kOhm and 0.147 mV in
the narrow range, potential offset 1.95 mV with a slope of -1.32 kOhm,
and the stated input noise of 0.2389 nA rms from the noise bench. Over the
15 points of the transfer bench the model matches the transistors to
0.019 % of full scale, and over 15 points of the narrow range to 0.038 %. The model's dense linearity and its
noise record are in ``records/model_linearity.rst`` and
``records/model_noise.rst`` (``make model_records``).

Transimpedance over process and temperature
-------------------------------------------

The transimpedance is R1, an rhigh resistor, so it follows the rhigh
sheet resistance (1360, 1020 and 1700 Ohm/sq at typical, bcs and wcs) and
its temperature coefficient of about -2300 ppm/K. Untrimmed, it spans 68
to 133 kOhm across the corners. The process spread alone moves it from 75
to 125 kOhm at 27 C, and temperature alone from 106 kOhm at 0 C to
90 kOhm at 70 C with typical passives. The specification holds the
transimpedance to 97 to 103 kOhm at typical only. A system that needs an
absolute current must calibrate the gain.

.. include:: ../records/transimpedance.rst

Node voltages and output headroom
---------------------------------

The output peaks at full scale, where it is highest at slow_cold because R1
is largest there (133 kOhm, 0.947 V out). That leaves 133 mV to the
1.08 V supply, which A2's pMOS output stage needs to stay saturated with
5.4 uA. M1's drain follows the stack's saturation voltage from 0.13 V at
60.6 nA to 0.19 V at 4.895 uA, and the gate sits as low as 16 mV at
60.6 nA and fast_hot.

.. include:: ../records/nodes.rst
   :start-line: 5

Narrow range
------------

With high_gain at vdd, A2's output reaches R2's far end instead of the
junction of R1 and R2, so R2 (300 kOhm) joins R1 in A2's feedback, with C2
(3 pF) across it. A sensor whose current stays below 1.2235 uA then fills
the same 0.49 V above 0.3 V as the wide range does at 4.895 uA, so the
output's headroom and the converter that follows see the same swing. The
lowest current stays at 60.6 nA in both ranges. R1 and R2 are eight equal
rhigh halves of 3 um by 107 um in one row, so the range ratio is set by
matching.

A2's output stage drives its own node, force, which reaches the junction
(wide range) or the far end (narrow range) through a force switch, and
out is taken from the same end through a sense switch that carries no DC
current. All four switches are transmission gates at out's level, so
their on-resistance stays out of the transfer and their gate and channel
currents land on nodes that A2 forces. In the narrow range only the off
pair at the junction reaches sum, through R1, with a few pA. The force
switches (8/0.13 um nMOS with 16/0.13 um pMOS) have 4.1 kOhm at worst near
0.55 V at slow_cold, and their drop of 1.55 mV at 4.895 uA comes off out's
headroom. The sense switches (2/0.13 um with 4/0.13 um) put a pole at
3.6 MHz with the 2 pF load, far above A2's crossover near 0.4 MHz. The
range logic is two inverters, high_gain to wide to narrow.

The rows of the narrow range are our own, in ``signoff/nantrode.toml``,
and their figures at each corner are in the results table above
(``narrow_*``, ``range_*``, ``overrange_potential`` and ``model_narrow``).
The worst figures on the extracted core are a transimpedance of
400.2 kOhm at typical, a range ratio of 4.0013 (slow_cold) and 3.979 to
4.027 at 3 sigma under mismatch, a nonlinearity of 0.011 % FS, noise of
0.156 nA rms at 1.2235 uA, an A2 margin of 51.1 deg (fast_hot) and a
potential error of -4.2 mV with 4.895 uA in the narrow range, where out
sits at the rail and the copy is lost but A1 still holds the cell. After
a change back to the wide range from there, out comes within 0.5 % FS of
its wide-range value in 11.8 to 20.2 us (overrange, limit 50 us): A2
slews for about 6 us, and A1 restoring M1's gate after M2's change of
state takes the rest.

A range change moves out by 0.3 V at 1 uA. The range-change bench switches
high_gain through 1 kOhm with 5 ns edges, wide to narrow and back, and out
settles to 0.5 % of full scale within 6.2 us at slow_cold and faster
elsewhere. The potential error does not move by more than 0.1 mV, because
A1 and the sink do not depend on sum. The plot and the record come from
``make range_change`` on the extracted core.

.. image:: plots/range_change.png

.. include:: ../records/range_change.rst
   :start-line: 5

Sizing
------

Every device is sized by gm/ID from ngspice lookup tables of the kit's
devices (``make lut``), single devices up to 10 um long and each stack shape
that the netlists use as a measured stack. The table below comes from
``make size`` and gives for each device the figure it was sized for and
why. Each figure reproduces the width written in the netlist within the
kit's 0.005 um grid, which ``make size`` and the own tests check.

.. include:: ../records/sizing.rst

The range switches are sized for on-resistance at slow_cold by the same
tables, and the tia_amp configuration holds them on the extracted block:
out within 100 uV of the sensed end (``sense_error``, 0.035 uV) and a
force-switch drop within 10 mV at 4.895 uA (``force_drop``, 1.55 mV). The
rhigh halves are sized for the range ratio's mismatch, which the narrow
bench measures over 30 seeds at typical on the extracted core
(``range_ratio_mismatch``).

==========================================  =========  =========  =========
Figure                                      typical    slow_cold  fast_hot
==========================================  =========  =========  =========
Range ratio, no mismatch                    4.0010     4.0013     4.0012
Range ratio under mismatch, 3 sigma         3.979 to 4.027
==========================================  =========  =========  =========

Layout
------

All four blocks are drawn by one KLayout Python script each (``layout/``)
from the kit's PCells, and pass the kit's DRC and LVS in their own analog
configurations, each with one row on the block alone. Every bench of the
potentiostat simulates their extracted netlists (capacitance only), with
estimated wire loads between the blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Worst N+ to tie (um)
     - Matching
     - Row on the block alone
   * - sense_mirror
     - 85.0 x 81.0
     - 12.7
     - M1, M2 and every segment on one centroid, cascodes ABAB over BABA
     - copy error at both ends of the range
   * - control_amp
     - 218.1 x 97.6
     - 9.5
     - input pair, folding sinks and load pair interdigitated on one
       centroid with dummies, Rl folded with dummy strips
     - setpoint - re with the replica diode at both ends of the range
   * - tia_amp
     - 233.1 x 157.5
     - 14.7
     - input pair and folding sinks interdigitated with dummies, R1 and
       R2 as eight equal halves in one row (B B B A A B B B) on one
       centroid with dummy strips
     - sum held at vref_tia in both ranges, out against the sensed end,
       the force switch's drop
   * - bias
     - 144.1 x 38.4
     - 12.0
     - reference, both outputs and the vm unit in one row on one centroid
     - copy of the 250 nA outputs with equal drain voltages

.. image:: sense_mirror.png
   :width: 45%

.. image:: tia_amp.png
   :width: 45%

.. image:: control_amp.png

.. image:: bias.png

Macro
-----

The four blocks are assembled into the macro ``nantrode`` by
``layout/nantrode.py``: A2 and A1 above one routing channel, the mirror
turned by 180 degrees and the bias block below it. The sum line runs
straight from A2's strap into the mirror's, left of every track, and the
gate track lies between the vm and vcas tracks, away from out and the
supplies. The macro is 465.25 x 271.89 um, and its LEF abstract
(``layout/lef.py``, from the GDS) has the same size, with every metal
from Metal1 to TopMetal1 inside a core 2 um from the edge as obstruction.
It passes the kit's DRC, LVS against the ``nantrode`` subcircuit and the
LEF check in ``signoff/nantrode_macro.toml``.

.. image:: nantrode.png

Every pin is a 2 um stub on the edge, 0.8 um wide on Metal3 and 2 um wide
on Metal2. The origin is the macro's lower left corner.

=========  ======  ======  ===========================
Pin        Edge    Layer   Centre (um)
=========  ======  ======  ===========================
vdd        right   Metal2  x = 465.25, y = 104.36
vss        right   Metal2  x = 465.25, y = 90.96
vref_tia   top     Metal3  x = 140.26, y = 271.89
high_gain  top     Metal3  x = 143.86, y = 271.89
out        top     Metal3  x = 150.86, y = 271.89
re         top     Metal3  x = 243.52, y = 271.89
setpoint   top     Metal3  x = 244.92, y = 271.89
ce         bottom  Metal3  x = 167.46, y = 0
ibias      bottom  Metal3  x = 202.76, y = 0
=========  ======  ======  ===========================

Every AC row of the potentiostat is judged on the extracted blocks with
estimated wire loads between them in ``nantrode_core``. The wire-load
bench of the macro's configuration holds each of these estimates above
the capacitance that the assembly adds: a net's capacitance in the
extracted macro less that of its pieces in the blocks' own extractions.
The figures below come from ``signoff run signoff/nantrode_macro.toml``
(extracted macro and blocks, capacitance only). The estimate of ib_a2
was 20 fF and is now 30 fF, and every row was run again with it.

=========  =================  ==============
Net        Extracted (fF)     Estimate (fF)
=========  =================  ==============
gate       22.55              60
vcas       10.58              30
vm         10.00              30
sum, fb    11.47              30
out        1.44               40
ce         2.60               30
re         10.86              30
ib_a1      16.87              20
ib_a2      26.49              30
=========  =================  ==============

The transfer of the whole extracted macro at typical, read at its pins
(out and the current that the working electrode delivers), gives a
transimpedance of 100.02 kOhm, a nonlinearity of 0.018 % FS and a
potential error within -3.6 to +2.9 mV over the sweep (macro_transfer).

Curves
------

Each plot is made by ``make plots`` (gnuplot on data that decks in
``records/`` write through ``signoff sim records/records.toml``), with every
block extracted, and names its run in its title.

.. image:: plots/transfer.png

.. image:: plots/copy_error.png

.. image:: plots/a1_loop.png

.. image:: plots/a2_loop.png

.. image:: plots/noise.png

Step response
-------------

A step of the sensor current is the first thing a system designer asks of
the output. A bench switch across the cell moves Rct between 9.9 MOhm and
122.6 kOhm. Upward, out follows the sensor current, which itself
overshoots by 13 to 17 % while A1 recharges the double layer, and settles
to 0.5 % of full scale within about 50 us. Downward there is no undershoot
worth the name, and out settles within 98 to 168 us. The potential error
stays within 5 mV during either step. The highest out is 1.055 V at
slow_cold, 25 mV under the 1.08 V supply, and out follows the current
there within its 1 to 2 us lag, so A2 does not clip. The figures come from
``make step`` on the extracted core.

.. image:: plots/step.png

.. include:: ../records/step.rst
   :start-line: 5

Crossings and mismatch
----------------------

Each block's shortest bench (transfer for the mirror and bias, a1_loop for
A1, a2_loop for A2, startup, and compliance) and the narrow range's three
benches (narrow, a2_loop_narrow and range_change) ran once at 13
crossings of the specification's ranges: slow and cold with both supplies
and both passive corners, fast and hot at 1.08 V with both passive
corners, fast and cold, slow and hot at 1.2 and 1.08 V, and sf and fs at
both temperature ends (``make crossings``, every block extracted). Every
binding row held in all 104 runs. The lowest margins were 52.1 deg for A2
and 50.8 deg for A2 in the narrow range, both at ff, 70 C, 1.08 V, bcs,
and 60.7 deg for A1 (ss, 0 C, 1.32 V, wcs). The largest potential error
was 4.9 mV, the range ratio stayed within 3.992 to 3.999, and the longest
range change took 6.4 us (ss, 0 C, 1.32 V, wcs). With ce forced to 0.25 V the copy error reaches 0.27 % at
ss and 70 C, where the stack needs 0.34 V, against 0.060 % at slow_cold. That is far inside the 2 % of the
compliance row, which the specification states at slow_cold.

The crossings record below was made with the earlier range switch on sum,
before the force and sense switches, and has not been run again since.

.. include:: ../records/crossings.rst
   :start-line: 5

Pending
-------

``signoff/pending`` lists what is not met or not built. For the
potentiostat it holds the ``compliance_saturation`` row of our own
configuration, out of reach as stated above, with its best figure, and one
row on the sign-off's DRC: the kit's deck does not measure the space
between two wide lines, so our own rule check stands in for that rule
(design notes, section "Own rule check and the kit's deck"). Every row of
the specification is met, and every part of it is built. The rest of the
list is the following converter's (README, section "Converter"): its code
error rows at the corners, the chain's code under mismatch, whose
operating point fails for two of the 30 seeds, the first valid code after
a range change on the whole chain, and the parts not built yet: the drawn
array and comparator, the logic through the OpenROAD flow, the model and
the planted faults of the array.
