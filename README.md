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
            vref_tia 0.3 V --(+) A2 -- force --+--[F wide]---- junction --[S wide]--+
                           sum (-)             +--[F narrow]-- far ------[S narrow]--+-- out
   sum --+--[ R1 100k || C1 1p ]-- junction --[ R2 300k || C2 3p ]-- far
         (R1's end fb is tied to sum in the macro; F force and S sense switches are
          transmission gates, F and S wide on with high_gain at vss)
   ibias 250 nA --> bias: plain mirrors to A1 and A2, vm replica,
                    vcas branch (xm3 1:8 sense, xmc5 cascode replica, xm4 triode replica)
```

## Results

Figures from `signoff run signoff/nantrode.toml` (mismatch rows: 30 fixed seeds at typical). Every bench simulates all four blocks (`sense_mirror`, `control_amp`, `tia_amp` and `bias`) as their extracted layouts (capacitance only), with the kit's `cparasitic` as estimated wire loads between the blocks. The datasheet (`doc/datasheet.rst`) gives every row at every corner.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Transimpedance, best-fit slope | 97 to 103 kOhm | 100.02 kOhm | typical | extracted core, transfer |
| Nonlinearity | 0.5 % FS | 0.033 % FS | fast_hot | extracted core, transfer |
| Copy error at 60.6 nA | 2 % (0.5 % stretch) | 0.19 % | fast_hot | extracted core, transfer |
| Copy error at 4.895 uA | 2 % (0.5 % stretch) | 0.0007 % | typical | extracted core, transfer |
| Copy error under mismatch, 60.6 nA | 3 % | +1.39 % | typical | extracted core, mismatch |
| Copy error under mismatch, 4.895 uA | 3 % | +0.61 % | typical | extracted core, mismatch |
| Potential error, every point of the sweep | 15 mV | +4.8 mV | fast_hot | extracted core, transfer |
| Potential error under mismatch, 60.6 nA | 15 mV | +4.7 mV | typical | extracted core, mismatch |
| Potential error under mismatch, 4.895 uA | 15 mV | -5.1 mV | typical | extracted core, mismatch |
| Input-referred noise, 0.1 Hz to 1 kHz | 1 nA rms (0.3 stretch) | 0.27 nA rms | fast_hot | extracted core, noise |
| A1 phase margin, six Rct values | 45 deg | 62.2 deg | slow_cold | extracted core, a1_loop |
| A2 phase margin, 60.6 nA and 4.895 uA | 45 deg | 52.6 deg | fast_hot | extracted core, a2_loop |
| Quiescent power at 60.6 nA | 18 uW | 10.2 uW | typical | extracted core, power |
| Copy error, 0.25 V across the sink stack | 2 % | 0.060 % | slow_cold | extracted core, compliance |
| Start-up to regulation | 10 ms | 0.44 ms | fast_hot | extracted core, startup |
| Model against transistors | 0.5 % FS | 0.019 % FS | typical | model against extracted core, model |
| Copy shift, ce from 0.30 to 0.25 V (own row) | 0.04 % | 0.060 %, missed | slow_cold | extracted core, compliance |

The quiescent power counts the 250 nA of ibias as supply current. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives). Every row of the specification is met, with high_gain at vss, and so are the stretch rows on the copy error and the noise. The stretch row on the copy error at 60.6 nA was missed at fast_hot (1.08 %) while a range switch sat on sum, whose gate passed 0.8 nA into it; the range switches now sit at out's end of the feedback, and it reads 0.19 % (`doc/design_notes.rst`, section "S's gate current in the wide range"). The last row is our own: it asks that the stack stay saturated with 0.25 V across it, which analysis and three recorded attempts show out of reach, so it stays in `signoff/pending` with its best figure. `make crossings` ran the blocks' shortest benches and the narrow range's three benches at 13 crossings of the ranges on the extracted core, and every binding row held in all 104 runs (`records/crossings.rst`). That record was made with the range switch on sum and has not been run again since the force and sense switches replaced it.

The transimpedance is untrimmed. It follows rhigh's spread and temperature coefficient from 68 kOhm at fast_hot to 133 kOhm at slow_cold, where `out` peaks at 0.947 V, 133 mV below the 1.08 V supply.

After a step of Rct from 9.9 MOhm to 122.6 kOhm, `out` follows the sensor current, which overshoots by 13 to 17 % while A1 recharges the double layer, and settles to 0.5 % of full scale within about 50 us. At slow_cold it peaks at 1.055 V, 25 mV under the supply, without clipping. The step record (`make step`, `records/step.rst`) gives both directions at three corners on the extracted core.

## Narrow range

With `high_gain` at vdd, A2's output reaches R2's far end instead of the junction of R1 and R2, so R2 (300 kOhm) joins R1 (100 kOhm) in the feedback. R1 and R2 are eight equal 3 um by 107 um rhigh halves drawn in one row in the order B B B A A B B B (A in R1), so the ratio of the ranges is set by matching, not by the sheet resistance. A2's output stage drives its own node (force), which reaches the junction or the far end through a force switch, and out is taken from the same end through a sense switch that carries no DC current. All four switches are transmission gates at out's level: their on-resistance stays out of the transfer, and their gate current lands on a node that A2 forces, never on sum. C2 (3 pF across R2) is sized from the narrow-range loop at fast_hot. These rows are our own, in `signoff/nantrode.toml`, on the extracted core:

| Row (own) | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Transimpedance, best-fit slope | 388 to 412 kOhm | 400.2 kOhm | typical | extracted core, narrow |
| Range ratio, narrow over wide slope | 3.98 to 4.02 | 4.0013 | slow_cold | extracted core, narrow |
| Range ratio under mismatch, mean and 3 sigma | 3.96 to 4.04 | 3.979 to 4.027 | typical | extracted core, narrow, 30 seeds |
| Nonlinearity, 60.6 nA to 1.2235 uA | 0.5 % FS | 0.011 % FS | fast_hot | extracted core, narrow |
| Noise at 1.2235 uA, 0.1 Hz to 1 kHz | 1 nA rms (0.3 stretch) | 0.156 nA rms | fast_hot | extracted core, noise |
| A2 phase margin, 60.6 nA and 1.2235 uA | 45 deg | 51.1 deg | fast_hot | extracted core, a2_loop_narrow |
| Range change at 1 uA, out within 0.5 % FS | 20 us | 6.2 us | slow_cold | extracted core, range_change |
| Potential error during the range change | 15 mV | -0.10 mV | slow_cold | extracted core, range_change |
| Potential error at 4.895 uA in the narrow range | 15 mV | -4.2 mV | fast_hot | extracted core, narrow |
| Overrange recovery: 4.895 uA narrow, then wide, out within 0.5 % FS | 50 us | 20.2 us | typical | extracted core, overrange |
| Model against transistors, narrow range | 0.5 % FS | 0.038 % FS | typical | model against extracted core, model |

Every bench drives high_gain through 1 kOhm, with 5 ns edges where it changes. A2 alone (`signoff/tia_amp.toml`, extracted) holds sum within 0.285 mV of vref_tia in both ranges, out follows the sensed end within 0.035 uV, and the force switch drops at most 1.55 mV at 4.895 uA.

Like the wide range, the narrow range is untrimmed and follows rhigh from 271 kOhm at fast_hot to 531 kOhm at slow_cold, with the same 0.95 V peak at slow_cold. Above 1.2235 uA in the narrow range out saturates near vdd and the copy is lost, while A1 still holds the cell. After a change back to the wide range from there, out comes within 0.5 % FS of its wide-range value in 20.2 us at worst (overrange). A range change at 1 uA settles within 6.2 us (range_change; `make range_change` writes `records/range_change.rst`).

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

The assembled macro `nantrode` is 465.25 x 271.89 um (0.126 mm2), with its LEF abstract of the same size. A2 and A1 sit above one routing channel, and the mirror (turned by 180 degrees) and the bias block below it. Each block carries its Metal3 straps straight out of its own column into the channel, where the nets between the blocks run on Metal2 tracks. The sum line is one straight Metal3 run from A2 into the mirror, left of every track, so it runs beside neither out nor a supply. The gate track has the vm and vcas tracks on either side, and the supplies keep to the channel's edges on 2 um tracks. `layout/nantrode.py` places and wires the blocks by coordinates, and `layout/lef.py` writes the LEF from the GDS (`make layout` builds both). The pins are 2 um stubs on the edge: out, vref_tia, high_gain, re and setpoint on Metal3 at the top, ce and ibias on Metal3 at the bottom, and vdd and vss on Metal2 at the right (datasheet, section "Macro").

The macro has its own configuration, `signoff/nantrode_macro.toml` (kind analog), with DRC and LVS of the whole against the `nantrode` subcircuit, the LEF check, and two rows on the extracted macro. `signoff run signoff/nantrode_macro.toml` gives SIGNOFF PASS:

| Row (own, macro) | Limit | Figure | Source |
|---|---|---|---|
| Transimpedance, best-fit slope | 97 to 103 kOhm | 100.02 kOhm | extracted macro, macro_transfer, typical |
| Nonlinearity | 0.5 % FS | 0.018 % FS | extracted macro, macro_transfer, typical |
| Potential error, every point of the sweep | 15 mV | -3.6 mV | extracted macro, macro_transfer, typical |
| Wire load of each net between the blocks, under its estimate | headroom at least 0 fF | 3.1 fF (ib_a1) | extracted macro less its extracted blocks, wire_loads |

The macro's deck reads only out and the working-electrode current, because R1's end fb is tied to sum inside the macro and no pin carries the copy. The wire-load bench takes each net's capacitance in the extracted macro, subtracts that of its pieces in the blocks' own extractions, and holds what is left (the wires between the blocks) under the load that `nantrode_core` estimates for it, so the loads behind every AC row of the core are upper bounds of the real ones. The bias line ib_a2 came to 23.4 fF against its first estimate of 20 fF, so its estimate in `nantrode_core` is now 30 fF and every row of the core was run again. With A2 redrawn it reads 26.5 fF. A planted fault (`macro_pins_swapped`) joins A1's re and setpoint straps to each other's pins, which only the macro's LVS can see, and it fails there.

All four blocks are drawn by one KLayout script each (`layout/sense_mirror.py`, `layout/control_amp.py`, `layout/tia_amp.py`, `layout/bias.py`) from the kit's SG13_dev PCells, with their straps, vias, ties and guard rings placed by coordinates, and the drawing functions that they share in `layout/kit.py`. KLayout runs no Tcl, so the layout scripts are Python with the klayout module, while every other script is Tcl. `make layout` writes the GDS to `build/gds`, and the GDS is never committed.

| Block | Size | Checks |
|---|---|---|
| sense_mirror | 85.0 x 81.0 um | DRC and LVS clean, M1 and M2 on one centroid in x and y with every segment, worst N+ to tie 12.7 um |
| control_amp | 218.1 x 97.6 um | DRC and LVS clean, input pair, folding sinks and load pair each interdigitated on one centroid with dummies, Rl folded with dummy strips, worst N+ to tie 9.5 um |
| tia_amp | 233.1 x 157.5 um | DRC and LVS clean, R1 and R2 in one row of eight equal halves on one centroid with dummy strips, worst N+ to tie 14.7 um |
| bias | 144.1 x 38.4 um | DRC and LVS clean, reference, outputs and vm unit on one centroid, worst N+ to tie 12.0 um |

Each drawn block has its own configuration of kind analog (`signoff/sense_mirror.toml`, `signoff/control_amp.toml`, `signoff/tia_amp.toml`, `signoff/bias.toml`) with one row on the block alone. `make rules` runs our own measurement of LU.b and the wide-line spacing rules on all four blocks and on the macro, and `make pictures` draws `doc/BLOCK.png` for each and `doc/nantrode.png` for the macro.

## Converter

`nantrode_adc` is a 12-bit charge-redistribution SAR converter that follows out, so that an integrator gets codes rather than a voltage. The code is 4096 (vin - vrefl) / (vrefh - vrefl), with vrefl at 0.25 V and vrefh at 1.0 V, so one LSB is 183 uV (1.8 nA in the wide range, 0.46 nA in the narrow range), and out's span of 0.30 to 0.95 V leaves about 50 mV at each end for the offsets. A conversion takes 14 cycles of a 1 MHz clock, and the converter samples at 2 kS/s, tracking its filtered input between conversions. This first cut is built and simulated as transistors, with the SAR logic in ngspice through d_cosim, and converts within 3 LSB at typical. Its corners, the drawn array and comparator, the logic through the OpenROAD flow and the model come next (`signoff/pending`).

```
 out --[ 10M ]--+--[ 10M ]-- vin --TG--+ bottom plates: 7 segments of 512 Cu, bits of 256 to 1 Cu, 1 termination Cu
             8p =            8p =      |        | top (one node)
   vrefh 1.0 V, vrefl 0.25 V -- plate drivers  +--[ reset TG ]-- vcm 0.625 V
                                               comparator (preamplifier, latch) --> comp
 clk 1 MHz, rst_n, start, high_gain_req --> adc_sar (d_cosim) --> sample, track, compare, seg[6:0], bit[8:0],
                                           code[11:0], range, valid, done, high_gain
```

| Block | Contents |
|---|---|
| `adc_dac` (`netlist/adc_dac.spice`) | 4096 units of 1.15 um by 1.15 um MIM (2.1 fF), each its own instance, typed out by `netlist/adc_array.tcl`; the three MSBs as seven thermometer segments; one plate driver a group (input transmission gate to vin, reference switches to vrefh and vrefl, all the narrowest devices); break-before-make timing on track; the anti-alias low-pass of two poles |
| `adc_comparator` (`netlist/adc_comparator.spice`) | top-plate reset switch to vcm while sample is high, nMOS-input preamplifier on only while converting, integrating from compare's rise, StrongARM latch fired two of its time constants later, output buffer with an equal twin |
| `adc_sar` (`logic/adc_sar.sv`) | start and range-request synchronisers on the free clock, the conversion logic and a settling counter each behind the kit's clock-gating cell sg13g2_lgcp_1, bit tests MSB first with the segments as a thermometer, code register with range and valid |
| `nantrode_adc` (`netlist/nantrode_adc.spice`) | wiring only: the two cells, and the logic in d_cosim between ngspice's bridges |

| Port | Direction | Function |
|---|---|---|
| out | input | the potentiostat's out, through the anti-alias filter to vin |
| vrefl, vrefh | input | 0.25 V and 1.0 V references |
| vcm | input | 0.625 V, the comparator's reference and the top plate's reset level |
| clk | input | 1 MHz, free-running |
| rst_n | input | asynchronous reset, low active |
| start | input | a rising edge starts a conversion |
| high_gain_req | input | range request, applied to high_gain only between conversions |
| code[11:0] | output | the last code, held until the next done |
| range | output | high_gain during that code's conversion |
| valid | output | low for a code sampled within 6144 cycles of a range change or of reset, while vin settles |
| done | output | high for one cycle when a code is latched |
| high_gain | output | the potentiostat's range input |
| vdd, vss | supply | 1.08 to 1.32 V, ground |

A conversion opens the top-plate switch first (sample falls, the sampling instant), so its charge injection does not depend on the input, and one cycle later the bottom plates leave vin (track falls) with the MSB's segments on vrefh. Each bit is decided on a rising clock edge, the comparator fires on the falling edge, and comp is 1 when the DAC stands above the input, which clears the bit under test. After the last bit the code is latched with its range, done pulses, a pending range request reaches high_gain, and the plates go back to vin holding the last sample. The logic gives sample and track inverted and nantrode_adc takes them through inverting bridges, so that before the logic's first event the array tracks vin with the top plate at vcm.

The rows are our own, in `signoff/nantrode_adc.toml` (kind models, the potentiostat's three corners), on the schematic of the converter and the extracted blocks of the potentiostat. Figures from `signoff run signoff/nantrode_adc.toml` as `.ci/run` ran it on the converter's present simulator settings (design notes, simulator tolerances):

| Row (own, converter) | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Code error, nine inputs 0.26 to 0.99 V, source behind 2 pF | within 3 LSB | -1 to +1 LSB | typical | adc_code |
| the same at the other corners | within 3 LSB | +4 to +6 LSB, missed (pending) | slow_cold | adc_code |
| | | -5 to +4 LSB, missed (pending) | fast_hot | adc_code |
| DNL from the transistor-level group weights | 0.5 LSB | 0.0005 LSB | fast_hot | adc_weights |
| DNL under mismatch, mean and 3 sigma, 30 seeds | 0.9 LSB | 0.898 LSB | typical | adc_weights |
| INL under mismatch, mean and 3 sigma, 30 seeds | 2 LSB | 0.97 LSB | typical | adc_weights |
| Comparator offset under mismatch, mean and 3 sigma | 5 mV | -1.92 to +1.73 mV | typical | adc_comparator_offset |
| Comparator decision at 0.25 LSB (46 uV) overdrive | 400 ns | 171 ns | slow_cold | adc_comparator_decision |
| Top-plate droop over a 13 us hold | 0.25 LSB | 0.020 LSB | fast_hot | adc_droop |
| Comparator noise, .noise over its integration time | 60 uV rms | 44.4 uV rms | fast_hot | adc_noise |
| Code noise: the array's sampled charge and the comparator | 0.5 LSB rms | 0.31 LSB rms | fast_hot | adc_noise |
| Out's noise at vin, .noise to 10 MHz, 4.895 uA | 50 uV rms | 34.5 uV rms | slow_cold | adc_out_noise |
| vin settled when the logic marks codes valid again, both ways | 0.5 LSB | 0.20 LSB | slow_cold | adc_settle |
| Whole chain, codes at five points, wide and narrow | within 3 LSB | -1 to +2 LSB | typical | adc_chain |
| | | +4 to +5 LSB, missed (pending) | slow_cold | adc_chain |
| | | missed at 60.6 nA (pending) | fast_hot | adc_chain |
| Whole chain, potential during the conversions | 15 mV | +4.8 mV | fast_hot | adc_chain |
| Whole chain, 60.6 nA under mismatch, mean less 3 sigma, 30 seeds | at least 1 | 294 (mean 308.4, sigma 4.75) | typical | adc_chain |
| Whole chain, start 1 us after a range change, both ways: valid | 0 | 0 | every | adc_chain_range |
| Whole chain, potential through the range changes | 15 mV | -0.38 mV | slow_cold | adc_chain_range |
| Analog power at 2 kS/s | 1 uW | 0.30 uW | typical | adc_code |
| Logic: self-checking bench, failed checks | 0 | 0 | | logic_bench (Icarus) |
| Logic: reset test, outputs unknown | 0 | 0 | | logic_reset (Icarus) |

A conversion takes 144 pJ from the supply and references at typical, and tracking between conversions takes about 4 nW, so the analog power at 2 kS/s is 0.29 to 0.30 uW over the nine inputs (adc_code). The code error is met at typical and missed at the other two corners: at slow_cold every input reads 4 to 6 LSB high, which moves with how ngspice holds the floating top plate through the MIM units' series resistance, so it is not shown to be the circuit's, and at fast_hot the gates of the plate switches tunnel into vin behind the filter's 20 MOhm, +4 LSB at 0.26 V and -5 LSB at 0.99 V. The first valid code after a range change is not simulated on the whole chain, which would take over 6 ms a corner; the settling bench holds vin within half an LSB of its settled value 6144 cycles after the change, which is when the logic marks codes valid again. In the narrow range out's noise at vin reads 62.4 uV rms at 1.2235 uA (narrow_vin_uv_rms, typical, adc_out_noise), most of it in the specification's own band below 1 kHz, which no anti-alias filter removes; the rows judge the wide range, where the plan set them.

The SAR's self-checking bench (`logic/adc_sar_tb.sv`) converts 207 inputs against a behavioural array and comparator and makes 28,572 checks, and the reset test (`logic/adc_sar_reset_tb.sv`) samples every output from the assertion of reset on. Yosys maps the logic onto the kit's cells with two clock-gating cells and 66 flops, of which 7 run on the free clock. Two planted faults in the logic (`sar_range_in_conversion`, `sar_code_no_reset`) fail the bench and the reset test.

## Running

```
make            # transfer bench at typical, prints the curve's figures
make test       # own tests of the sizing, measurement, model, rule-check and wire-load scripts, and the SAR logic's benches
```

`make lut size` builds the gm/ID lookup tables in `build/lut` and prints each device's width, gm/ID, threshold, saturation voltage and gate capacitance from the figures in `sizing/choices.tcl`, checks every width against the netlists, and runs the gate-drive checks. `make bench BENCH=a1_loop CORNER=slow_cold` runs one bench at one corner (`make bench CONFIG=signoff/nantrode_adc.toml BENCH=adc_code` one of the converter's), `make signoff` runs the whole sign-off of the potentiostat, and `make converter` that of the converter. `make logic` runs the SAR's self-checking bench and reset test in Icarus, its Verilator lint, its Yosys check and its d_cosim smoke deck. `make model` runs the real-number model's bench. Records too long for CI are make targets whose results are committed under `records/` with the command that made them: `crossings`, `saturation`, `transimpedance`, `nodes`, `plots`, `step`, `range_change`, `sizing_table`, `results` and `model_records`. Every target that simulates builds the layouts it needs first. `.ci/run` runs `make` first on a clean clone, then builds the layouts and the logic for d_cosim, starts `signoff run` on every configuration in `signoff/`, side by side, and builds the tables and runs our rule check and tests while they run.

## Tools

The project needs the `signoff` command, which is this project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also needs ngspice with d_cosim and Icarus's libvvp (ivlng), KLayout's Python module (klayout, with klayout.lay for the pictures), Verilator and g++ for the model and the lint, Icarus Verilog 13 for the SAR's benches, Yosys with read_slang for its synthesis check, tclsh with tcllib, GNU make, patch, and the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`). signoff runs Magic and netgen itself for extraction and LVS. `.ci/run` installs the Debian packages tcl, tcllib, make, patch, verilator, g++, iverilog and yosys where they are missing (Debian's Yosys lacks read_slang, so the synthesis test then fails), and the klayout package from PyPI where no Python has the module. The plots need gnuplot from Debian's gnuplot-nox, which `make plots` and `make step` use outside CI.

## Files

| Folder | Contents |
|---|---|
| netlist | the four blocks, the wiring core and the top, the converter's array, comparator and top, hand-written SPICE, and the generator of the array's units |
| logic | the SAR controller in SystemVerilog, its d_cosim wrapper, its self-checking bench and reset test, and their make rules |
| benches | testbench decks of the potentiostat, the macro and the converter, the Randles cell, the shared harness, the copy probe, shared measures, the model's and the wire loads' command benches |
| layout | the KLayout scripts of the drawn blocks and of the macro, the LEF writer, our rule check and the picture script |
| model | the real-number SystemVerilog model, its Verilator harness, fit library and records |
| sizing | lookup-table generator, sizing script, device choices, gate-drive checks |
| signoff | sign-off configurations, locked limits, pending list |
| records | generated design records and their generators, run outside CI |
| tests | own tests, their cases, planted faults |
| doc | datasheet, design review, design notes, pictures and plots |
