# Nantrode

Nantrode is a current-mirror potentiostat IP for an implantable glucose sensor on IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and 0 to 70 C. The control amplifier A1 holds the working electrode 0.6 V above the reference electrode by setting the current that the counter electrode sinks. A cascode mirror copies that current, from 60.6 nA to 4.895 uA, and the transimpedance amplifier A2 turns the copy into a voltage through a 100 kOhm rhigh resistor, so `out` = 0.3 V + 100 kOhm x I.

A1 drives the sink's gate in current mode: its output sets the current of a pMOS transconductor, which flows into a diode-connected 1:8 replica of the sink. The gate then sits wherever the sink needs it, down to 0 V at the fast, hot corner where the kit's long nMOS leaks tens of nA at VGS = 0. The cascode gate of the mirror follows the sense current through a second 1:8 replica, so the copy cascode stays saturated at 60.6 nA and the stack still holds 0.25 V at 4.895 uA.

```
 we (bench 1.0 V, 100 Ohm) ==[ Rct || Cdl ]== re --1k--[ 20k || 10n ]-- ce
                                              |                          |
             setpoint 0.4 V ---(-)            |                         MC1
                        re ----(+) A1 -- drive -> PD --> gate --+--------M1
                                 control_amp       MD (1:8) ----+        |
                                                                M2      vss
                                                                 |
                                               sense_mirror     MC2 -- sum
            vref_tia 0.3 V --(+) A2 --+-- out                            |
                           sum (-)    +--[ Rf 100k rhigh || Cf 1p ]------+
   ibias 250 nA --> bias: plain mirrors to A1 and A2, vm replica, vcas tracking replica M3
```

## Results

Figures from `signoff run signoff/nantrode.toml` (mismatch rows: 30 fixed seeds at typical), all on the schematic with the kit's `cparasitic` as wire loads between blocks. No block is drawn yet, so none is extracted.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Transimpedance, best-fit slope | 97 to 103 kOhm | 99.95 kOhm | typical | schematic, transfer |
| Nonlinearity | 0.5 % FS | 0.039 % FS | fast_hot | schematic, transfer |
| Copy error at 60.6 nA | 2 % (0.5 % stretch) | 0.13 % | fast_hot | schematic, transfer |
| Copy error at 4.895 uA | 2 % (0.5 % stretch) | 0.009 % | fast_hot | schematic, transfer |
| Copy error under mismatch, 60.6 nA | 3 % | -2.04 % | typical | schematic, mismatch |
| Copy error under mismatch, 4.895 uA | 3 % | 0.93 % | typical | schematic, mismatch |
| Potential error, every point of the sweep | 15 mV | -4.5 mV | fast_hot | schematic, transfer |
| Potential error under mismatch, 60.6 nA | 15 mV | 6.3 mV | typical | schematic, mismatch |
| Potential error under mismatch, 4.895 uA | 15 mV | -7.7 mV | typical | schematic, mismatch |
| Input-referred noise, 0.1 Hz to 1 kHz | 1 nA rms (0.3 stretch) | 0.54 nA rms | fast_hot | schematic, noise |
| A1 phase margin, six Rct values | 45 deg | 74.4 deg | slow_cold | schematic, a1_loop |
| A2 phase margin, 60.6 nA and 4.895 uA | 45 deg | 63.5 deg | fast_hot | schematic, a2_loop |
| Quiescent power at 60.6 nA | 18 uW | 10.0 uW | typical | schematic, power |
| Copy error, 0.25 V across the sink stack | 2 % | 0.37 % | slow_cold | schematic, compliance |
| Start-up to regulation | 10 ms | 0.55 ms | slow_cold | schematic, startup |
| Model against transistors | 0.5 % FS | not built | typical | none yet |

The quiescent power counts the 250 nA of ibias as supply current. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives). Rows not yet met and parts not yet built are listed in `signoff/pending`. The noise stretch row is missed at every corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| re | input | reference electrode, sensed by A1's gate |
| ce | output | counter electrode, sunk by the mirror |
| setpoint | input | 0.4 V, the reference electrode's target |
| vref_tia | input | 0.3 V, A2's reference and the copy's drain voltage |
| ibias | input | 250 nA into the pin |
| out | output | 0.3 V + 100 kOhm x sensor current, drives 2 pF |

The working electrode is held by the system at 1.0 V, outside the IP.

## Running

```
make            # transfer bench at typical, prints the curve's figures
make test       # own tests of the sizing and measurement scripts
```

`make lut size` builds the gm/ID lookup tables in `build/lut` and prints each device's width, threshold, saturation voltage and gate capacitance from the choices in `sizing/choices.tcl`, with the gate-drive checks. `make bench BENCH=a1_loop CORNER=slow_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off. `.ci/run` does all of it from a clean clone.

## Tools

The project needs the `signoff` command, which is this project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also needs ngspice, tclsh with tcllib, GNU make, patch and the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`). `.ci/run` installs the Debian packages tcl, tcllib, make and patch where they are missing.

## Files

| Folder | Contents |
|---|---|
| netlist | the four blocks and the wiring-only top, hand-written SPICE |
| benches | testbench decks, the Randles cell and the shared harness |
| sizing | lookup-table generator, sizing script, device choices, gate-drive checks |
| signoff | sign-off configuration, locked limits, pending list |
| tests | own tests, their cases, planted faults |
| doc | design review, design notes |
