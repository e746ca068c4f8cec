# Nantrode

Nantrode is a current-mirror potentiostat IP for an implantable glucose sensor on IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and 0 to 70 C. The control amplifier A1 holds the working electrode 0.6 V above the reference electrode by setting the current that the counter electrode sinks. A cascode mirror copies that current, from 60.6 nA to 4.895 uA, and the transimpedance amplifier A2 turns the copy into a voltage through a 100 kOhm rhigh resistor, so `out` = 0.3 V + 100 kOhm x I. With the input `high_gain` at vdd, A2's feedback becomes 400 kOhm, so that a sensor whose current stays below 1.2235 uA fills the same 0.49 V above 0.3 V (the narrow range).

A1 drives the sink's gate in current mode: its output sets the current of a pMOS transconductor, which flows into a diode-connected 1:8 replica of the sink. The gate then sits wherever the sink needs it, down to 16 mV at the fast, hot corner, where the kit's long nMOS leaks tens of nA at VGS = 0. The cascode gate vcas comes from a replica branch: a 1:8 replica of M1 senses the current, and its copy flows through a replica of the cascode at 22 times its current density over a replica of M1 that runs in triode. M1's drain then follows the stack's saturation voltage, from 0.13 V at 60.6 nA to 0.19 V at 4.895 uA. At full scale all four devices of the mirror are saturated at slow_cold and sit within 2 mV of their knee at typical. At fast_hot, and with 0.25 V across the stack at slow_cold, they cannot all be, because the stack needs about 0.27 to 0.34 V. The copy still holds: its error with 0.25 V across the stack is 0.06 % at slow_cold (see `doc/design_notes.rst`).

```
 we (bench 1.0 V, 100 Ohm) ==[ Rct || Cdl ]== re --1k--[ 20k || 10n ]-- ce
                                              |                          |
             setpoint 0.4 V ---(-)            |                         MC1
                        re ----(+) A1 -- drive -> xpd -> gate --+--------M1
                                 control_amp     xmd (1:8) -----+        |
                                                                M2      vss
                                                                 |
                                               sense_mirror     MC2 -- sum
            vref_tia 0.3 V --(+) A2 --+-- out
                           sum (-)    |
                                      +--[ R1 100k || C1 1p ]-- tap
                                                                 |
                                                                 +--[ R2 300k || C2 3p ]--+
                                                                 +--------- S ------------+-- sum
                             high_gain --> inverter --> S's gate (S on with high_gain at vss)
   ibias 250 nA --> bias: plain mirrors to A1 and A2, vm replica,
                    vcas branch (xm3 1:8 sense, xmc5 cascode replica, xm4 triode replica)
```

## Results

Figures from `signoff run signoff/nantrode.toml` (mismatch rows: 30 fixed seeds at typical). Every bench simulates all four blocks (`sense_mirror`, `control_amp`, `tia_amp` and `bias`) as their extracted layouts (capacitance only), with the kit's `cparasitic` as estimated wire loads between the blocks. The datasheet (`doc/datasheet.rst`) gives every row at every corner.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Transimpedance, best-fit slope | 97 to 103 kOhm | 99.97 kOhm | typical | extracted core, transfer |
| Nonlinearity | 0.5 % FS | 0.032 % FS | fast_hot | extracted core, transfer |
| Copy error at 60.6 nA | 2 % (0.5 % stretch) | 1.08 %, stretch missed | fast_hot | extracted core, transfer |
| Copy error at 4.895 uA | 2 % (0.5 % stretch) | 0.016 % | fast_hot | extracted core, transfer |
| Copy error under mismatch, 60.6 nA | 3 % | +1.27 % | typical | extracted core, mismatch |
| Copy error under mismatch, 4.895 uA | 3 % | +0.61 % | typical | extracted core, mismatch |
| Potential error, every point of the sweep | 15 mV | +4.8 mV | fast_hot | extracted core, transfer |
| Potential error under mismatch, 60.6 nA | 15 mV | +4.8 mV | typical | extracted core, mismatch |
| Potential error under mismatch, 4.895 uA | 15 mV | -5.2 mV | typical | extracted core, mismatch |
| Input-referred noise, 0.1 Hz to 1 kHz | 1 nA rms (0.3 stretch) | 0.28 nA rms | fast_hot | extracted core, noise |
| A1 phase margin, six Rct values | 45 deg | 62.2 deg | slow_cold | extracted core, a1_loop |
| A2 phase margin, 60.6 nA and 4.895 uA | 45 deg | 53.0 deg | fast_hot | extracted core, a2_loop |
| Quiescent power at 60.6 nA | 18 uW | 10.2 uW | typical | extracted core, power |
| Copy error, 0.25 V across the sink stack | 2 % | 0.060 % | slow_cold | extracted core, compliance |
| Start-up to regulation | 10 ms | 0.44 ms | fast_hot | extracted core, startup |
| Model against transistors | 0.5 % FS | 0.019 % FS | typical | model against extracted core, model |
| Copy shift, ce from 0.30 to 0.25 V (own row) | 0.04 % | 0.060 %, missed | slow_cold | extracted core, compliance |

The quiescent power counts the 250 nA of ibias as supply current. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives). Every row of the specification is met, with high_gain at vss. The stretch row on the copy error at 60.6 nA, met before the narrow range was added, is now missed at fast_hot: the range switch S is on in the wide range, and at 70 C and 1.32 V its gate passes 0.8 nA into sum, which A2 returns through R1 (`doc/design_notes.rst`, section "S's gate current in the wide range"). The last row is our own: it asks that the stack stay saturated with 0.25 V across it, which analysis and three recorded attempts show out of reach, so it stays in `signoff/pending` with its best figure. `make crossings` ran the blocks' shortest benches and the narrow range's three benches at 13 crossings of the ranges on the extracted core, and every binding row held in all 104 runs (`records/crossings.rst`).

The transimpedance is untrimmed. It follows rhigh's spread and temperature coefficient from 68 kOhm at fast_hot to 133 kOhm at slow_cold, where `out` peaks at 0.947 V, 133 mV below the 1.08 V supply.

After a step of Rct from 9.9 MOhm to 122.6 kOhm, `out` follows the sensor current, which overshoots by 13 to 17 % while A1 recharges the double layer, and settles to 0.5 % of full scale within about 50 us. At slow_cold it peaks at 1.055 V, 25 mV under the supply, without clipping. The step record (`make step`, `records/step.rst`) gives both directions at three corners on the extracted core.

## Narrow range

With `high_gain` at vdd, the switch S opens and R2 (300 kOhm) joins R1 in A2's feedback. R1 and R2 are eight equal 2 um by 70.5 um rhigh halves drawn in one row in the order B B B A A B B B (A in R1), so the ratio of the ranges is set by matching, not by the sheet resistance. S sits at the sum end, where both of its terminals stay at 0.3 V, so its on-resistance (95 Ohm at typical, 180 Ohm at slow_cold) is a fixed series term that R1's length absorbs at typical. C2 (3 pF across R2) is sized from the narrow-range loop at fast_hot. These rows are our own, in `signoff/nantrode.toml`, on the extracted core:

| Row (own) | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Transimpedance, best-fit slope | 388 to 412 kOhm | 399.6 kOhm | typical | extracted core, narrow |
| Range ratio, narrow over wide slope | 3.98 to 4.02 | 3.9956 | slow_cold | extracted core, narrow |
| Range ratio under mismatch, mean and 3 sigma | 3.96 to 4.04 | 3.969 to 4.023 | typical | extracted core, narrow, 30 seeds |
| Nonlinearity, 60.6 nA to 1.2235 uA | 0.5 % FS | 0.011 % FS | fast_hot | extracted core, narrow |
| Noise at 1.2235 uA, 0.1 Hz to 1 kHz | 1 nA rms (0.3 stretch) | 0.156 nA rms | fast_hot | extracted core, noise |
| A2 phase margin, 60.6 nA and 1.2235 uA | 45 deg | 51.9 deg | fast_hot | extracted core, a2_loop_narrow |
| Range change at 1 uA, out within 0.5 % FS | 20 us | 6.4 us | slow_cold | extracted core, range_change |
| Potential error during the range change | 15 mV | -0.10 mV | slow_cold | extracted core, range_change |
| Potential error at 4.895 uA in the narrow range | 15 mV | -4.2 mV | fast_hot | extracted core, narrow |
| Model against transistors, narrow range | 0.5 % FS | 0.038 % FS | typical | model against extracted core, model |

Like the wide range, the narrow range is untrimmed and follows rhigh from 271 kOhm at fast_hot to 531 kOhm at slow_cold, with the same 0.95 V peak at slow_cold. Above 1.2235 uA in the narrow range out saturates near vdd and the copy is lost, while A1 still holds the cell. When S closes, sum jumps by up to 0.30 V as C1 shares its charge, and out settles within 6.4 us (`make range_change`, `records/range_change.rst`).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| re | input | reference electrode, sensed by A1's input pair |
| ce | output | counter electrode, sunk by the mirror |
| setpoint | input | 0.4 V, the reference electrode's target |
| vref_tia | input | 0.3 V, A2's reference and the copy's drain voltage |
| ibias | input | 250 nA into the pin |
| high_gain | input | vss selects 100 kOhm (60.6 nA to 4.895 uA), vdd selects 400 kOhm (60.6 nA to 1.2235 uA) |
| out | output | 0.3 V + 100 kOhm x sensor current (400 kOhm with high_gain at vdd), drives 2 pF |

The working electrode is held by the system at 1.0 V, outside the IP. high_gain is a logic input and must be driven to vdd or vss.

## Layout

![nantrode macro](doc/nantrode.png)

The assembled macro `nantrode` is 434.89 x 239.76 um (0.104 mm2), with its LEF abstract of the same size. A2 and A1 sit above one routing channel, and the mirror (turned by 180 degrees) and the bias block below it. Each block carries its Metal3 straps straight out of its own column into the channel, where the nets between the blocks run on Metal2 tracks. The sum line is one straight Metal3 run from A2 into the mirror, left of every track, so it runs beside neither out nor a supply. The gate track has the vm and vcas tracks on either side, and the supplies keep to the channel's edges on 2 um tracks. `layout/nantrode.py` places and wires the blocks by coordinates, and `layout/lef.py` writes the LEF from the GDS (`make layout` builds both). The pins are 2 um stubs on the edge: out, vref_tia, high_gain, re and setpoint on Metal3 at the top, ce and ibias on Metal3 at the bottom, and vdd and vss on Metal2 at the right (datasheet, section "Macro").

The macro has its own configuration, `signoff/nantrode_macro.toml` (kind analog), with DRC and LVS of the whole against the `nantrode` subcircuit, the LEF check, and two rows on the extracted macro. `signoff run signoff/nantrode_macro.toml` gives SIGNOFF PASS:

| Row (own, macro) | Limit | Figure | Source |
|---|---|---|---|
| Transimpedance, best-fit slope | 97 to 103 kOhm | 99.97 kOhm | extracted macro, macro_transfer, typical |
| Nonlinearity | 0.5 % FS | 0.018 % FS | extracted macro, macro_transfer, typical |
| Potential error, every point of the sweep | 15 mV | -3.6 mV | extracted macro, macro_transfer, typical |
| Wire load of each net between the blocks, under its estimate | headroom at least 0 fF | 3.7 fF (ib_a1) | extracted macro less its extracted blocks, wire_loads |

The macro's deck reads only out and the working-electrode current, because fb is tied to out inside the macro and no pin carries the copy. The wire-load bench takes each net's capacitance in the extracted macro, subtracts that of its pieces in the blocks' own extractions, and holds what is left (the wires between the blocks) under the load that `nantrode_core` estimates for it, so the loads behind every AC row of the core are upper bounds of the real ones. The bias line ib_a2 came to 23.4 fF against its first estimate of 20 fF, so its estimate in `nantrode_core` is now 30 fF and every row of the core was run again. A planted fault (`macro_pins_swapped`) joins A1's re and setpoint straps to each other's pins, which only the macro's LVS can see, and it fails there.

All four blocks are drawn by one KLayout script each (`layout/sense_mirror.py`, `layout/control_amp.py`, `layout/tia_amp.py`, `layout/bias.py`) from the kit's SG13_dev PCells, with their straps, vias, ties and guard rings placed by coordinates, and the drawing functions that they share in `layout/kit.py`. KLayout runs no Tcl, so the layout scripts are Python with the klayout module, while every other script is Tcl. `make layout` writes the GDS to `build/gds`, and the GDS is never committed.

| Block | Size | Checks |
|---|---|---|
| sense_mirror | 85.0 x 81.0 um | DRC and LVS clean, M1 and M2 on one centroid in x and y with every segment, worst N+ to tie 12.7 um |
| control_amp | 218.1 x 97.6 um | DRC and LVS clean, input pair, folding sinks and load pair each interdigitated on one centroid with dummies, Rl folded with dummy strips, worst N+ to tie 9.5 um |
| tia_amp | 202.8 x 122.9 um | DRC and LVS clean, R1 and R2 in one row of eight equal halves on one centroid with dummy strips, worst N+ to tie 14.7 um |
| bias | 144.1 x 38.4 um | DRC and LVS clean, reference, outputs and vm unit on one centroid, worst N+ to tie 12.0 um |

Each drawn block has its own configuration of kind analog (`signoff/sense_mirror.toml`, `signoff/control_amp.toml`, `signoff/tia_amp.toml`, `signoff/bias.toml`) with one row on the block alone. `make rules` runs our own measurement of LU.b and the wide-line spacing rules on all four blocks and on the macro, and `make pictures` draws `doc/BLOCK.png` for each and `doc/nantrode.png` for the macro.

## Running

```
make            # transfer bench at typical, prints the curve's figures
make test       # own tests of the sizing, measurement, model and rule-check scripts
```

`make lut size` builds the gm/ID lookup tables in `build/lut` and prints each device's width, gm/ID, threshold, saturation voltage and gate capacitance from the figures in `sizing/choices.tcl`, checks every width against the netlists, and runs the gate-drive checks. `make bench BENCH=a1_loop CORNER=slow_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off of the potentiostat. `make model` runs the real-number model's bench. Records too long for CI are make targets whose results are committed under `records/` with the command that made them: `crossings`, `saturation`, `transimpedance`, `nodes`, `plots`, `step`, `range_change`, `sizing_table`, `results` and `model_records`. Every target that simulates builds the layouts it needs first. `.ci/run` runs `make` first on a clean clone, then builds the tables and layouts, runs our rule check and tests, and runs `signoff run` on every configuration in `signoff/`.

## Tools

The project needs the `signoff` command, which is this project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also needs ngspice, KLayout's Python module (klayout, with klayout.lay for the pictures), Verilator and g++ for the model, tclsh with tcllib, GNU make, patch, and the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`). signoff runs Magic and netgen itself for extraction and LVS. `.ci/run` installs the Debian packages tcl, tcllib, make, patch, verilator and g++ where they are missing, and the klayout package from PyPI where no Python has the module. The plots need gnuplot from Debian's gnuplot-nox, which `make plots` and `make step` use outside CI.

## Files

| Folder | Contents |
|---|---|
| netlist | the four blocks, the wiring core and the top, hand-written SPICE |
| benches | testbench decks, the Randles cell, the shared harness, the copy probe, shared measures and the model's command bench |
| layout | the KLayout scripts of the drawn blocks and of the macro, the LEF writer, our rule check and the picture script |
| model | the real-number SystemVerilog model, its Verilator harness, fit library and records |
| sizing | lookup-table generator, sizing script, device choices, gate-drive checks |
| signoff | sign-off configurations, locked limits, pending list |
| records | generated design records and their generators, run outside CI |
| tests | own tests, their cases, planted faults |
| doc | datasheet, design review, design notes, pictures and plots |
