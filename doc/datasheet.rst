Nantrode datasheet
==================

Nantrode is a current-mirror potentiostat for a three-electrode glucose
sensor, built on IHP SG13G2 from sg13_lv devices, rppd and rhigh resistors
and MIM capacitors. It holds the working electrode 0.6 V above the
reference electrode and turns the sensor current, from 60.6 nA to
4.895 uA, into a voltage at a nominal 100 kOhm, so that
``out = 0.3 V + 100 kOhm x I``. It runs from 1.08 to 1.32 V and from 0 to
70 C. There is no trim and no logic, so every error below is untrimmed.

The control amplifier A1 servoes the reference electrode to 0.4 V by setting
the current that the counter electrode sinks through M1. A cascode mirror
copies that current into M2, and the transimpedance amplifier A2 holds the
copy's drain at 0.3 V and returns the copy through its rhigh feedback
resistor Rf. A1 drives M1's gate in current mode, through a pMOS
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
              vref_tia 0.3 V --(+) A2 --+-- out                            |
                             sum (-)    +--[ Rf 100k rhigh || Cf 1p ]------+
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
out       output     0.3 V + 100 kOhm x sensor current, drives 2 pF
========  =========  ====================================================

The working electrode is held by the system at 1.0 V through 100 Ohm,
outside the IP.

Operating conditions
--------------------

=====================  =====================================================
Condition              Range
=====================  =====================================================
Supply                 1.08 to 1.32 V
Temperature            0 to 70 C
Sensor current         60.6 nA to 4.895 uA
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

Every binding row is met at every corner on the extracted core. The
mismatch rows read -1.09 to +1.38 % (copy at 60.6 nA), -0.51 to +0.61 %
(copy at 4.895 uA), +1.4 to +4.8 mV (potential at 60.6 nA) and -5.2 to
-1.7 mV (potential at 4.895 uA). The stretch rows are met too: copy error
0.19 % at worst (60.6 nA, fast_hot) and noise 0.28 nA rms at worst
(fast_hot).

Our own row ``compliance_saturation`` is missed: with ce forced to 0.25 V
at 4.895 uA and slow_cold the copy moves by 0.060 % against the 0.04 % that
a saturated stack allows, because MC1 is 33 mV short of saturation there.
Analysis and three recorded attempts show it out of reach (design notes,
section "Cascodes out of saturation at full scale", and
``records/compliance/``). The locked compliance row itself, the copy error
at that point, reads 0.060 % against 2 %.

The model bench took these parameters at typical from its own block runs
(the mirror alone, A2 alone, A1 with the mirror as its sink): copy gain
0.99997, copy offset -0.38 nA, transimpedance 99.975 kOhm, A2 offset
0.138 mV, potential offset 1.95 mV with a slope of -1.32 kOhm, and the stated input noise of 0.2465 nA rms from the noise
bench. Over the 15 points of the transfer bench the model matches the
transistors to 0.019 % of full scale. The model's dense linearity and its
noise record are in ``records/model_linearity.rst`` and
``records/model_noise.rst`` (``make model_records``).

Transimpedance over process and temperature
-------------------------------------------

The transimpedance is Rf, an rhigh resistor, so it follows the rhigh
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

The output peaks at full scale, where it is highest at slow_cold because Rf
is largest there (133 kOhm, 0.947 V out). That leaves 133 mV to the
1.08 V supply, which A2's pMOS output stage needs to stay saturated with
5.4 uA. M1's drain follows the stack's saturation voltage from 0.13 V at
60.6 nA to 0.19 V at 4.895 uA, and the gate sits as low as 16 mV at
60.6 nA and fast_hot.

.. include:: ../records/nodes.rst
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
     - 165.6 x 120.5
     - 14.8
     - input pair and folding sinks interdigitated with dummies
     - sum held at vref_tia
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
stays within 5 mV during either step. The highest out is 1.054 V at
slow_cold, 25 mV under the 1.08 V supply, and out follows the current
there within its 1 to 2 us lag, so A2 does not clip. The figures come from
``make step`` on the extracted core.

.. image:: plots/step.png

.. include:: ../records/step.rst
   :start-line: 5

Crossings and mismatch
----------------------

Each block's shortest bench (transfer for the mirror and bias, a1_loop for
A1, a2_loop for A2, startup, and compliance) ran once at 13 crossings of
the specification's ranges: slow and cold with both supplies and both
passive corners, fast and hot at 1.08 V with both passive corners, fast and
cold, slow and hot at 1.2 and 1.08 V, and sf and fs at both temperature
ends (``make crossings``, every block extracted). Every binding row held
in all 65 runs. The lowest margins were 54.1 deg for A2 (ff, 70 C, 1.08 V,
bcs) and 60.7 deg for A1 (ss, 0 C, 1.32 V, wcs), and the largest potential
error 4.9 mV. With ce forced to 0.25 V the copy error reaches 0.27 % at
ss and 70 C, where the stack needs 0.34 V, against 0.060 % at slow_cold. That is far inside the 2 % of the
compliance row, which the specification states at slow_cold.

.. include:: ../records/crossings.rst
   :start-line: 5

Pending
-------

``signoff/pending`` lists what is not met or not built. Today it holds
the ``compliance_saturation`` row of our own configuration, out of reach
as stated above, with its best figure, and one row on the sign-off's DRC:
the kit's deck does not measure the space between two wide lines, so our
own rule check stands in for that rule (design notes, section "Own rule
check and the kit's deck"). Every row of the specification is met, and
every part of it is built.
