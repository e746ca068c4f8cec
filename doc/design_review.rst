Design review
=============

The plan was reviewed before any design work by reading it against the
specification and working concrete cases through it by hand. Each row below
is a fault that the review could show, with its failing case, how bad it was,
what we changed, and the bench, row or planted fault that would show it again.
Rows 11 and 12 came later: row 11 from the lookup-table checks before sizing,
row 12 from a second reading of the plan's verification section. Rows 13 to
16 come from a review of the changed plan (rows 9 and 11) by calculation
from the lookup tables, with no simulation, by a reviewer who had only the
specification and the plan. Rows 17 to 19 come from a review of the first
cut by simulation (operating points with PSP's ``vds`` and ``vdss``,
``.noise`` by device, the copy at forced ce). Rows 20 to 23 come from a
review of the changed vcas generator by a reviewer who had only the
specification and the changed design, working headroom, range and start-up
through schematic simulations at the three corners and the hot crossings.
It found no fault that breaks a binding row. Its cases that held: the vcas
branch keeps 0.66 V across xp4 at 4.895 uA and slow_cold, the loop still
reaches 61 nA at fast_hot with the gate at 16 mV, start-up settles in 0.31
to 0.53 ms at slow_cold, fast_hot and both hot low-supply crossings with no
state of the gate high and vcas low, and the A1 margin stays at 66 deg or
more. Rows 24 and 25 come from a review of the landed design with the mirror
and A2 drawn, which ran the README's commands on a fresh clone and asked for
the output's step response. Rows 26 to 29 come from a review of the plan for the
whole core drawn, the narrow range and the assembled macro, by a reviewer
who had no part in it, by hand calculation and no simulation. Row 30 came
from the first full run with the narrow range in place. Rows 31 to 33 come
from a review of the landed narrow range by simulation on the extracted
core, and rows 34 to 37 from a review of the repairs and of the plan for
the converter by a reviewer who had no part in them, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 1
     - A2 built as a pMOS pair on an nMOS mirror cannot drive a pMOS
       common-source output. Its first-stage output stays below
       0.3 V + Vsg - Vdsat while the output gate needs vdd - Vsg, so out
       rails and sum is lost.
     - blocks
     - A2's first stage is a pMOS-input folded cascode, whose output sits
       near vdd - Vsg and drives a class-A pMOS output.
     - transfer and a2_loop at every corner, quiescent_power
   * - 2
     - M1 and M2 at 350 um2 give a 3 sigma copy error near 2.5 % at
       60.6 nA, where gm/ID is 28 to 30, so 30 seeds pass or fail by the
       draw.
     - blocks
     - M1 and M2 at 936 um2 each in the first cut, 1247 um2 now, in four
       equal fingers of three segments for a common centroid. The copy
       error at 60.6 nA is -1.10 to +1.40 % at mean less and plus 3 sigma
       (mismatch bench, typical, extracted mirror).
     - mismatch bench, copy_mismatch_low and copy_mismatch_high
   * - 3
     - With Rl in rhigh, K and Rl both rise at slow_cold, so A1's output
       pole against the gate load falls under the crossover and the margin
       drops to 42 to 48 deg at 4.895 uA.
     - blocks
     - Rl is rppd. The gate load no longer hangs on Rl at all, because A1
       drives the gate through the current-mode driver of row 11.
     - a1_loop at every corner, planted fault a1_rl_tenfold
   * - 4
     - A loop break at the gate node sees comparable source and load
       impedances, so a single injection hides the Rl Cg pole and reads
       about 100 deg where the loop has 45.
     - blocks verification
     - a1_loop injects in series with A1's re input, which is loaded by a
       gate alone. A planted fault with Rl ten times too large must fail
       a1_phase_margin.
     - a1_loop, planted fault a1_rl_tenfold
   * - 5
     - A1 is proportional, so the regulation error is the drive swing over
       K. At fast_hot K is lowest and the error was estimated at 8.5 to
       11 mV.
     - costs margin
     - K near 40 and vm from a replica of the gate driver at the middle of
       the range, input pair of 128 um2 per side for a small offset.
     - potential at every corner, potential_mismatch_low and
       potential_mismatch_high
   * - 6
     - A1's output cannot reach the gate voltage that M1 needs at 60.6 nA
       and fast_hot.
     - blocks
     - Checked with the lookup tables before sizing, and found worse than
       the plan thought (row 11).
     - transfer at fast_hot, startup
   * - 7
     - Rf against the sum node capacitance puts a pole at 2 to 4 MHz in A2's
       feedback, costing 7 to 13 deg.
     - costs margin
     - Cf across Rf cancels it. a2_loop breaks the loop at out with Rf, Cf,
       the sum node and 2 pF in place.
     - a2_loop at both currents and every corner
   * - 8
     - With 20 um2 input devices A1's noise through the 16 kOhm cell at
       1 kHz is 0.35 nA, and the mirror adds 0.34 nA.
     - minor
     - Large input devices and a mirror of 936 um2, now 1247 um2. The
       first cut read 0.41 to 0.54 nA. After the resize of row 19 the
       0.3 nA stretch row holds at 0.25 to 0.28 nA.
     - noise at every corner
   * - 9
     - With a fixed vcas the copy cascode MC2 nearly leaves saturation at
       60.6 nA, because the cascode's Vgs falls about 0.15 V over the range.
     - minor
     - vcas tracks the sense current through a 1:8 replica of M1. The
       dense diode of the first cut climbed too fast (row 17). The vcas
       branch is now a cascode replica over a triode replica of M1.
     - transfer, copy_error_low
   * - 10
     - The bias line was undercounted at 1.2 uA.
     - minor
     - Budget recounted. The quiescent_power row carries it.
     - power
   * - 11
     - The kit's long nMOS has a low threshold. For M1 at W/L = 12 the gate
       needs about -0.1 V at 60.6 nA and fast_hot, and even at W/L = 1 it
       needs 8 mV. Neither direct drive (floor about 0.24 V) nor an nMOS
       follower (its sink needs a saturation voltage) gets there.
     - blocks
     - M1 at W/L = 1.4, in three 8.66 um segments, leaks about 25 nA at
       VGS = 0 and fast_hot, under the 60.6 nA it must reach. A1 drives a
       pMOS transconductor into a diode-connected 1:8 replica of M1, so the
       gate sits wherever M1 needs it, down to 0 V. The loop gain keeps the
       form K gm1 Zwe, and the driver's pole moves with the crossover.
     - transfer at fast_hot, a1_loop, startup
   * - 12
     - Copy error was defined as a signed ratio less one with only an upper
       limit. A copy that collapses by 5 % at fast_hot would read -5 % and
       pass the 2 % row.
     - blocks verification
     - Copy error is Icopy/Isensor - 1. The transfer and compliance benches
       print its magnitude, the mismatch bench keeps the sign because its
       rows are two-sided.
     - transfer, compliance, mismatch
   * - 13
     - At fast_hot and 60.6 nA the replica diode has only 27 mV across it and
       the transconductor carries about 5 nA, with a VSG of 0.2 V. The drive
       node must reach vdd - 0.2 V, above the ceiling of A1's cascoded pMOS
       load (vdd - 0.21 to 0.25 V). Simulation confirmed it: the output
       cascode had 7 mV across it and K fell from 37 to 17.
     - blocks at fast_hot
     - A1's load is a plain pMOS mirror with a Vdsat of 0.12 V. K at
       fast_hot is now 31 to 36 over the range, 30 to 34 at 1.08 V.
     - transfer and a1_loop at fast_hot, potential
   * - 14
     - M1 sits at a VDS near 0.1 V at 60.6 nA, on the steep part of its
       curve, and the 0.1 V between ce and sum moves MC1's source about
       2 mV above MC2's. The copy error at 60.6 nA was 0.3 to 0.6 %.
     - costs margin
     - Cascodes at L = 8 um. Copy error at 60.6 nA is now 0.12 % typical
       and 0.13 % fast_hot.
     - transfer, copy_error_low and its stretch row
   * - 15
     - A2's output device has 0.13 V across it at out = 0.95 V and
       slow_cold, so its gain is only about 13, and the first stage must
       supply the rest of A2's open-loop gain of 300.
     - minor
     - None needed. A2's open-loop gain there is about 7300 from a block
       simulation, and the nonlinearity row holds with margin.
     - transfer at slow_cold, nonlinearity
   * - 16
     - The plan quoted the gate load as 13 pF and K as 40, where the tables
       give 3.1 to 10.7 pF over the range and K of 29 to 36.
     - minor
     - The datasheet takes these figures from the sizing tables and the
       benches.
     - make size, a1_loop
   * - 17
     - The cascodes leave saturation at full scale. At 4.895 uA MC1 and MC2
       have 44 to 51 mV across them against a VDSAT of 111 to 139 mV at
       every corner, because the dense vcas diode climbs 0.3 V over the
       range. At ce = 0.25 V and slow_cold MC1 is 96 mV short, and the copy
       moves by 0.37 % between ce at 0.30 and 0.25 V.
     - blocks (out of reach in part)
     - Cascodes at W/L 40, vcas from a cascode replica over a triode
       replica of M1, M1 at W/L 1.85. All four devices are saturated at
       full scale at slow_cold. At the compliance point MC1 is still 35 mV
       short and the copy moves by 0.061 %, because PSP's saturation
       voltage floors near 4.2 UT and M1's W/L is held by its leakage.
       Three attempts are recorded, and the row stands as out of reach.
     - compliance, compliance_saturation (own row), ``make saturation``
   * - 18
     - The transfer, mismatch, power and compliance benches read the copy
       as MC2's drain current through a device probe, which extraction
       renumbers, so none could run on a drawn mirror.
     - blocks verification
     - The top is split into a core with out and fb apart, and the benches
       read the current into fb with ``.probe``. It agrees with the old
       reading within 0.04 % of 60.6 nA at every corner.
     - transfer, mismatch, power, compliance
   * - 19
     - Noise reads 0.41 to 0.54 nA against the 0.3 nA stretch row. A1's
       folding sinks give about 19 uV rms each at the output, almost all
       flicker, A2's input pair 11.4 uV each and A1's input pair 11 uV.
     - stretch row
     - One resizing attempt: larger, longer folding sinks at gm/ID 13 to 14
       and larger input pairs in both amplifiers, with A2's Miller
       capacitor at 3.5 pF to keep its margin. Noise is now 0.25 to
       0.28 nA, at 10.2 uW.
     - noise at every corner, noise_stretch, a2_loop, power
   * - 20
     - The 1:8 replicas of M1 in the vcas branch and A1's driver were single
       6 um fingers against M1's 12 um fingers, and carried a tenth of M1's
       current, not an eighth (490 nA at 4.867 uA). xmc5 then ran at 27
       rather than 32 times MC1's density.
     - minor
     - xm3 keeps M1's 12 um fingers and scales by length, as six 8.66 um
       segments. xm4 and the driver diode stay single fingers, because
       drawn the same way they cost 10 deg of A1 margin in gate area. xmc5
       was retuned to 22 times MC1's density.
     - ``make saturation``, transfer
   * - 21
     - Mismatch in the vcas branch: over 12 samples at slow_cold vcas moves
       by 5.5 mV and M1's drain by 4.4 mV at 1 sigma, so the saturation
       margins at full scale fall to -2 mV (M1) and -0.3 mV (MC1) at mean
       less 3 sigma. xmc5 had 2.5 um2.
     - costs margin
     - xmc5 in three segments of three fingers (32 um2), xp3 and xp4 at
       4 um by 4 um. The copy itself is not moved by vcas while the stack
       is near saturation (copy_mismatch rows).
     - mismatch, copy_mismatch_high
   * - 22
     - At the hot corners the stack cannot stay saturated at full scale even
       with ce at its normal 0.30 V. It needs about 0.34 V (M1 0.21 V, MC1
       0.126 V). With ce at 0.25 V the copy shift is 0.278 % at ss, 70 C,
       1.08 V, against 0.061 % at slow_cold, so slow_cold is not the worst
       compliance corner.
     - costs margin
     - None within M1's leakage. The compliance bench also runs at the
       crossings, so the hot figures are on record. The copy error at full
       scale stays below 0.01 % there.
     - ``make crossings``, compliance_saturation
   * - 23
     - At 60.6 nA M1's top segment is 7 to 25 mV short of saturation at
       every corner while MC1 has 130 to 180 mV to spare.
     - minor
     - The true 1:8 xm3 raised M1's drain at the low end by 6 to 7 mV.
       The copy error at 60.6 nA is 0.2 % at most (fast_hot).
     - transfer, copy_error_low
   * - 24
     - On a fresh clone, ``make`` stopped at once with "layout of
       sense_mirror: there is no file build/gds/sense_mirror.gds" for every
       row, because the transfer target did not build the layouts that it
       simulates. Only ``.ci/run`` built them, by calling ``make layout``
       first, so CI could not see the break.
     - blocks verification
     - Every make target that simulates names the drawn blocks' GDS as
       prerequisites, and the GDS rule names its script. ``.ci/run`` runs
       ``make`` on its clean clone before any other make target.
     - ``make`` as the first step of ``.ci/run``
   * - 25
     - The datasheet had no step response. Switching Rct from 9.9 MOhm to
       122.6 kOhm at slow_cold makes out overshoot by about 17 % (1.054 V
       against 0.947 V final, 25 mV under the 1.08 V supply, every block
       extracted). out follows the sensor current, which itself overshoots
       while A1 recharges the double layer.
     - minor
     - ``make step`` records peak, overshoot, settling, the worst potential
       error and the lowest headroom both ways at three corners, and the
       slow_cold curve is a datasheet plot. out stays under the supply at
       every corner, so no change to the design.
     - ``make step`` (records/step.rst)
   * - 26
     - Narrow-range A2 margin at fast_hot. With R1 C1 = R2 C2 the feedback
       network is 400 kOhm in parallel with C1 / 4, so against the sum
       node its pole falls from 1.7 to 0.8 MHz while the zero stays at
       2.6 MHz, which costs 14 to 20 deg at the 376 kHz crossover and
       leaves 43 to 46.5 deg.
     - blocks
     - C2 is sized from the narrow-range loop at fast_hot: 3 pF across R2.
       The margin is 51.9 deg at fast_hot on the extracted core, against
       46.8 deg with equal time constants and 45.3 deg with no C2 on the
       schematic.
     - a2_loop_narrow (narrow_phase_margin) at every corner, ``make
       crossings``, planted fault ``narrow_c2_missing``
   * - 27
     - Range ratio under mismatch. rhigh mismatches by 5 % / sqrt(W L), so
       1 um by 67.5 um units would move the ratio by 1.65 % at 3 sigma
       against the 0.5 % of the ratio row, and a row at the corners alone
       cannot see it.
     - blocks
     - R1 and R2 are eight equal 2 um by 70.5 um rhigh halves in one row
       (B B B A A B B B with dummy strips), and a mismatch row holds the
       ratio to 3.96 to 4.04 at 3 sigma over 30 seeds. It reads 3.969 to
       4.023 on the extracted core.
     - narrow bench, range_ratio and range_ratio_mismatch
   * - 28
     - The macro's row could not run: the transfer bench reads the copy at
       fb of ``nantrode_core``, which the macro ties to out, and a DC row
       cannot see the extracted wires.
     - blocks
     - The macro's deck reads out and the working-electrode current
       only, and a command bench holds the capacitance that the assembly
       adds to each inter-block net under its estimate in
       ``nantrode_core``. ib_a2 came to 23.4 fF against 20 fF, so its
       estimate is now 30 fF, and every row of the core was run again.
     - ``signoff/nantrode_macro.toml``: macro_transfer
       (macro_transimpedance, macro_nonlinearity, macro_potential) and
       wire_loads at typical on the extracted macro, lvs of the whole
       against ``nantrode``, planted fault ``macro_pins_swapped``
   * - 29
     - The plan's range-change time constants were 1000 times too long
       (0.55 ms for 100 kOhm and 1 pF), so a 1 ms limit could catch
       nothing, and the switch's charge kicks out by tens of mV rather
       than a few.
     - minor
     - The range change must bring out within 0.5 % of full scale in
       20 us, with the peak excursions of sum and out printed. It settles
       in 1.9 to 6.4 us, sum moves by up to 0.30 V when S closes, and out
       goes at most 5.0 mV past its span (extracted core).
     - range_change at every corner with a 1 ns edge on high_gain,
       ``make range_change``, ``make crossings``
   * - 30
     - S's gate current when on. At fast_hot S passes 0.80 nA of gate
       tunnelling current into sum with its gate at 1.32 V, and A2 returns
       it through R1, so the copy error at 60.6 nA rose from 0.19 % to
       1.08 %.
     - costs margin
     - None at the plan's on-resistance: a narrower S trades gate current
       for on-resistance one for one. The copy_error_low row holds at
       1.08 % against 2 %, and its 0.5 % stretch row is missed at
       fast_hot.
     - transfer, copy_error_low and copy_error_low_stretch
   * - 31
     - S's gate current in the wide range (row 30) had no fix: width trades
       on-resistance for gate current one for one.
     - costs margin
     - Force and sense transmission gates at out's end of R1 and of R2, so
       every gate and channel current lands on a node that A2 forces, and
       out is taken through a switch that carries no DC current. The copy
       error at 60.6 nA reads 0.19 % at fast_hot, and its stretch row is
       met at every corner. R1 and R2 grew to 3 um halves when the range
       ratio under mismatch came to 3.945 to 4.047 with 2 um halves.
     - transfer (copy_error_low, copy_error_low_stretch) at every corner,
       every narrow-range row, tia_amp_alone (sum_hold, sense_error,
       force_drop), planted fault ``narrow_c2_missing``
   * - 32
     - high_gain was driven from an ideal source with 1 ns edges and no
       source impedance in the range-change bench.
     - minor
     - Every bench drives high_gain through 1 kOhm, with 5 ns edges where
       it changes.
     - every bench of ``signoff/nantrode.toml`` and of the converter
   * - 33
     - Overrange recovery had no row: after 4.895 uA in the narrow range a
       change to the wide range took 12 to 24 us to bring out within
       0.5 % FS.
     - minor
     - Own row at every corner, within 50 us. It reads 11.8 to 20.2 us on
       the extracted core.
     - overrange (overrange_recovery)
   * - 34
     - Out's wideband noise, folded by sampling at 2 kS/s through a wide
       input: 2.39 mV rms to 10 MHz at 4.895 uA.
     - blocks
     - Anti-alias low-pass in adc_dac, two poles (10 MOhm into 8 pF, then
       10 MOhm into 8 pF and the tracking array), since one pole near
       470 Hz left 70 uV. Out's noise at vin is 37 uV rms and the code
       noise 0.27 LSB rms at typical. Its leakage error at fast_hot is not
       met yet (pending).
     - adc_out_noise (out_noise), adc_noise (code_noise), adc_code and
       adc_chain (code errors) at every corner
   * - 35
     - A start during a range change sees out between ranges and codes
       about 1500 LSB wrong, with nothing to mark them.
     - blocks
     - adc_sar owns the range: a request reaches high_gain only after
       done, each code carries its range, and valid stays low for
       6144 cycles, after which vin is within 0.20 LSB of its settled
       value at every corner (adc_settle, both ways). The
       chain marks the code after a start 1 us after each change not
       valid. The first valid code on the whole chain is not simulated
       (pending), and the settling bench stands in.
     - adc_chain_range (range_change_valid), adc_settle
       (settle_residual), logic bench, planted fault
       ``sar_range_in_conversion``
   * - 36
     - The bottom of the span: out at 60.6 nA is 24 LSB above a 0.3 V
       vrefl, inside the converter's offset row.
     - costs range
     - vrefl 0.25 V, vcm 0.625 V, vrefh 1.0 V. The chain reads code 309 at
       60.6 nA in the wide range at typical.
     - adc_chain (chain_code_error); the row under mismatch is pending
   * - 37
     - Logic power with the free-running 1 MHz clock, about 1.4 uW against
       1 uW.
     - costs margin
     - The SAR gates its conversion logic and its settling counter with the
       kit's sg13g2_lgcp_1, leaving 7 of its 66 flops on the free clock.
       The power row from the flow's report is pending with the flow.
     - Yosys check of two clock-gating cells (make test); flow rows
       pending

