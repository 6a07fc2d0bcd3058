# Sylvect

Sylvect is an electronically tuned second-order low-pass and band-pass filter IP, the channel filter of a
low-IF receiver on IHP SG13G2. One second-generation voltage conveyor (VCII-) with C1, C2 and R2 makes
the filter. The input resistance ry of a common-gate stage at the Y port takes the place of a resistor,
and a 4-bit binary-weighted control-current DAC sets ry, so the code tunes f0 from about 1.20 MHz
(code 0) to 1.85 MHz (code 15) at the typical corner. A voltage at VIN gives the BP output and a current
at IIN the LP output, both at the low-impedance Z port. It runs from one 3.0 to 3.6 V supply on sg13_hv
devices, with the analog ground AG and a PTAT reference current IREF from the bench, so that ry holds
steady over temperature.

## Block diagram

```
    IREF ---> bias mirrors ---> DAC reference, buffer bias
    D3..D0 -> control DAC ----> Y sink (11 + code), node 1 (11 + code), node 2 (code), X sink (11)

    VIN -- C1 --+-- Y --> current buffer -- X --+--> voltage buffer --+-- Z -- 2 pF || 20 kOhm to AG
    IIN --------+    ry = 1/gms of M2           |           ^         |
                                         R2 || C2 to AGI    +- ZSENSE-+
         +------------------- sylvect_core ----------------------+
    AG -- RAG -- AGI, the ground of the core, C2 and R2
         C1, C2, R2 and RAG are kit instances in the top cell sylvect, which ties ZSENSE to Z.
```

| Subcircuit | File | Contents |
|---|---|---|
| sylvect_bias | circuit/bias.spice | IREF into an NMOS diode, mirrors to the DAC reference and the buffer bias |
| sylvect_dac | circuit/dac.spice | unit references, pin inverters, switch drivers |
| sylvect_dac_arrays | circuit/dac_arrays.spice | the four unit arrays, typed out by circuit/dac_arrays.tcl |
| sylvect_current_buffer | circuit/current_buffer.spice | M1, M2, the node-2 diode and its mirror to X |
| sylvect_voltage_buffer | circuit/voltage_buffer.spice | PMOS pair, NMOS mirror load, PMOS follower, Cc, power-down switch |
| sylvect_power_down | circuit/power_down.spice | IREF detector and settling timer for power-down and wake-up |
| sylvect_core | circuit/core.spice | the blocks above; the drawn core, from layout/sylvect_core.py |
| sylvect_filter, sylvect | circuit/filter.spice | core, C1 and C2 (cap_cmim), R2 and RAG (rppd); sylvect ties ZSENSE to Z |

## Ports of sylvect

| Port | Function | Level |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| AG | analog ground | VDD/2; the source impedance and offset that coverage allows, and the current the source must sink, are in the datasheet's operating conditions |
| IREF | reference current | 10 uA x T/300.15 K into the pin, from a source at VDD; turning it off powers the filter down |
| D3..D0 | tuning code, D3 the MSB | 3.3 V CMOS, always driven; code 0 gives the lowest f0 |
| VIN | BP input, through C1 | driven through 50 Ohm |
| IIN | LP input (the Y node) | current from a source of 1 MOhm or more |
| Z | output | load 2 pF parallel 20 kOhm to AG |

Turning IREF off powers the filter down, since every branch is a copy of it. A detector in the core
then releases Z to AG through its load, and VDD and AG carry leakage only. When IREF returns, Z is back
within 1 mV of its level in about 3 us, and f0 is at its value once the detector's timer has run out,
12 to 17 us after IREF returns (CI run of commit ee29408, below). The datasheet gives the figures at
every corner.

The filter carries about 40 Ohm of its own (RAG) between the AG pin and the core, C2 and R2, because
f0 depends on the impedance in series with M1's source. The benches drive AG through 10 Ohm.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the operating conditions, every row over the
five corners, f0 for every code, the responses, noise, PSRR, power, start-up, code changes, linearity and
the model.

## Results

Every figure below is from the run of `bash .ci/run` on a clean clone on 2026-12-24 (commit ee29408), in
which `signoff run signoff/sylvect.toml` simulated the whole filter with the drawn core extracted by
`signoff extract` (transistors with their layout junctions and wiring capacitance) and the kit's C1, C2,
R2 and RAG. Each row is held at every corner unless its limit names one; the worst corner is given.

| Row | Limit | Worst | View | Corner | Bench |
|---|---|---|---|---|---|
| BP f0, code 0 | at most 1.45 MHz | 1.4187 MHz | extracted | fast_cold | tune |
| BP f0, code 15 | at least 1.55 MHz | 1.5824 MHz | extracted | slow_hot | tune |
| Largest step between adjacent codes | at most 5 % | 4.29 % | extracted | tt | tune |
| Codes whose f0 does not rise | 0 | 0 | extracted | every corner | tune |
| Span, f0 at code 15 over code 0 (stretch) | at least 1.40 at tt | 1.541 | extracted | tt | tune |
| sigma(f0)/f0 at code 8, 30 samples | at most 2 % at tt | 0.15 % | extracted | tt | match |
| Z offset at code 15, mean and 3 sigma, 30 samples | within 20 mV at tt | -2.3 to 7.2 mV | extracted | tt | offset |
| Z buffer phase margin | at least 50 deg | 60.5 deg | extracted | fast_cold | loop |
| Start-up, settling to 1 mV after the supply ramp, worse of codes 0 and 15 | at most 50 us | 1.31 us | extracted | slow_hot | startup |
| BP THD at f0, 20 mVpp, worst of codes 0, 8, 15 | at most 3 % | 2.41 % | extracted | fast_cold | thd_bp |
| LP THD at f0, 2 uApp (stretch) | at most 2 % | 1.54 % | extracted | fast_cold | thd_lp |
| Power at code 15 | at most 500 uW at tt | 411 uW | extracted | tt | power |
| BP selectivity, code 8 | at least 6 dB | 10.2 dB | extracted | slow_hot | filter |
| LP selectivity, code 8 | at least 30 dB at tt | 47.3 dB | extracted | tt | filter |
| Model f0 against transistors, 16 codes | within 3 % | 1.86 % | model against extracted | slow_cold | model |
| Model's own largest step (own row) | at most 5 % at tt | 4.24 % | model | tt | model |
| Model's codes whose f0 does not rise (own row) | 0 at tt | 0 | model | tt | model |
| BP f0, code 0, mean plus 3 sigma of 30 samples (own row) | at most 1.45 MHz at fast_cold | 1.4268 MHz | extracted | fast_cold | cover_code0 |
| BP f0, code 15, mean minus 3 sigma of 30 samples (own row) | at least 1.55 MHz at slow_hot | 1.5746 MHz | extracted | slow_hot | cover_code15 |
| VDD current with IREF off, worse of codes 0 and 15 (own row) | at most 1 uA | 0.140 uA | extracted | fast_hot | power_down |
| AG current with IREF off (own row) | at most 1 uA | 0.053 uA | extracted | fast_hot | power_down |
| Z less AG with IREF off (own row) | within 50 mV | 0.35 mV | extracted | slow_hot | power_down |
| Wake-up, settling to 1 mV after IREF returns (own row) | at most 20 us | 3.46 us | extracted | slow_hot | power_down |

`signoff run signoff/sylvect.toml` ends SIGNOFF PASS, with the four planted circuit faults caught
(faults check): an extra unit in the Y sink's MSB group (fails tuning_step, and model_tuning_step as a
second entry), a short compensation capacitor (fails phase_margin) and the power-down detector drawn
without its leak (fails wakeup). In the same run `signoff run signoff/sylvect_core.toml` ends SIGNOFF
PASS: zero DRC errors in the kit's deck, an LVS match, f0 at code 15 of 1.5824 MHz at slow_hot (least
of the five corners) on the extracted core, and the planted layout fault caught. Both runs write their
tables to build/signoff/NAME/spec/table.md. signoff/pending holds only the whole-filter macro, which is
not built yet. The datasheet gives every row with its minimum, typical and maximum, f0 for every code at
every corner, and the power-down figures at every corner, from the same run.

The 30-sample rows are new draws against the run of commit 8496d50, because the extracted netlist's
devices and their order changed with the power-down detector. sigma(f0)/f0 at tt read 0.23 % there and
reads 0.15 % here, and the two coverage rows moved by the same kind of amount.

f0 at the five corners on the extracted core, in MHz:

| Corner | Process, supply, temperature, passives | Code 0 | Code 15 | Largest step | Phase margin |
|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C, typical | 1.2011 | 1.8510 | 4.29 % | 63.3 deg |
| slow_cold | ss, 3.0 V, -40 C, wcs | 1.0451 | 1.6020 | 4.28 % | 65.0 deg |
| fast_hot | ff, 3.6 V, 85 C, bcs | 1.3998 | 2.1662 | 4.28 % | 61.1 deg |
| slow_hot | ss, 3.0 V, 85 C, wcs | 1.0330 | 1.5824 | 4.26 % | 65.3 deg |
| fast_cold | ff, 3.6 V, -40 C, bcs | 1.4187 | 2.2007 | 4.28 % | 60.5 deg |

The coverage budget at each end is the margin at its worst corner less three sigma of mismatch there:
23.2 kHz (1.60 %) at code 0, fast_cold, and 24.6 kHz (1.59 %) at code 15, slow_hot. The design notes
give each term and its run. The crossings of the specification's ranges that the five corners leave out
are in doc/crossings.rst (run of 2026-12-24, 07:22 UTC, on the circuit before the power-down detector,
which moves f0 at the coverage corners by 0.003 % or less); none of them reaches either end.

### Schematic, before the core was drawn

Before any layout work, `signoff run signoff/sylvect.toml` of 2026-12-24 (03:17 UTC, schematic with
estimated wire loads, the first reference chain and C1 of 19.7 pF) met every row at all five corners:

| Row | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| BP f0, code 0 (MHz) | 1.2089 | 1.0498 | 1.4124 | 1.0370 | 1.4324 |
| BP f0, code 15 (MHz) | 1.8498 | 1.5939 | 2.1765 | 1.5717 | 2.2159 |
| Largest step (%) | 4.43 | 4.39 | 4.47 | 4.36 | 4.49 |
| Phase margin (deg) | 63.6 | 65.1 | 61.6 | 65.7 | 60.8 |
| Start-up (us) | 0.87 | 3.61 | 0.81 | 1.08 | 0.65 |
| BP THD (%) | 1.75 | 2.09 | 1.59 | 1.34 | 2.49 |
| LP THD, stretch (%) | 1.17 | 1.46 | 1.01 | 0.95 | 1.56 |
| BP selectivity (dB) | 10.57 | 10.35 | 10.81 | 10.31 | 10.82 |

At tt the same run read a span of 1.530, sigma(f0)/f0 of 0.51 %, an offset of -3.9 to 6.9 mV, 341 uW and
47.8 dB of LP selectivity. The references that all units share were then enlarged to cut mismatch at the
coverage corners, which raised the power to 409 uW (design notes, coverage under mismatch).

## Layout

![sylvect_core](doc/layout.png)

The core (70,337 um2) is drawn by layout/sylvect_core.py, a KLayout script in Python, because KLayout
has no Tcl binding. It places the kit's nmosHV, pmosHV and cmim PCells in rows and draws every wire. Each
row has Metal2 tracks, one a net, and every net that spans rows has one Metal3 trunk in the bus on the
left. From the bottom up:

- the IREF diode and the DAC copy in halves, crossed over two rows, and the buffer bias copy
- the pin inverters and switch drivers
- the power-down detector, an NMOS row and a PMOS row in a well of its own, with the timer capacitor
  beside them
- the NMOS unit array (Y sink, X sink and the halves of the 16-unit NMOS diode), common centroid about its
  centre unit, with dummies and a substrate guard ring
- the Y switches, then M1 and M2 in sixteen 160/1 um pieces, ABBA over BAAB
- M3 and M4 interdigitated, with the node-1 and node-2 switches beside them
- the PMOS unit array (node 1, node 2, and the halves of the PMOS diode and its copy), common centroid,
  with dummies and an N-well guard ring, in the VDD well with the rows above and below it
- the PMOS bias, level shift and logic row
- the buffer's input pair (ABBA, in the tail's well) and follower (in the Z well), Cc, and the load
  mirror in halves (ABBA) in a row of its own beside the pair

`make layout` writes build/gds/sylvect_core.gds and `make layout-png` redraws doc/layout.png from it with
layout/plot_layout.py. No GDS is committed.

The extracted wiring capacitance replaced the estimates that the schematic carried. Figures are the sum
of every capacitor on the net, to ground and to other nets, in build/signoff/sylvect/netlists/sylvect_core.spice
of the CI run above:

| Net | Estimate in the schematic | Extracted |
|---|---|---|
| Y | 50 fF | 464 fF |
| X | 40 fF | 572 fF |
| N2 | 30 fF | 173 fF |
| Z | 40 fF | 106 fF |

The group nodes join Y and N2 when their switches are on, which adds up to 424 fF (Y_G0 to Y_G3) and
401 fF (N2_G0 to N2_G3) at code 15. Z couples 3.85 fF to D0, the nearest code pin. The power-down
detector left Y and N2 as they were and added 0.1 fF at X and 0.8 fF at Z, most of it along a Z track
2.2 um longer because the PMOS gate-line short widens the PMOS bias row.

`make rules` measures two of the kit's rules on the built GDS with our own script (layout/rules.py). In
the CI run above it reads 11.6 um as the farthest any part of an N+ area outside a well lies from a
substrate tie (LU.b, at most 20 um), and finds no line wide enough to bring in the wide-metal spacing rules.

## Origin of the technique

The technique is that of "A New Realization of Electronically Tunable Multiple-Input Single-Voltage Output
Second-Order LP/BP Filter Using VCII" (Safari, Barile, Ferri, Ragnoli and Stornelli, Electronics, 2022),
Sections 2 to 4. Sylvect differs from it in these ways:

- A single 3.3 V supply on IHP's hv devices with a mid-rail AG, in place of a split supply.
- ry is that of an NMOS common gate in weak inversion with its bulk at VSS, so ry = VT/I with no slope
  factor, and a PTAT reference keeps it flat over temperature.
- A 4-bit DAC of unit mirrors in place of an analog control current. The DAC feeds equal copies to the
  common-gate device and to the nodes that hold the Y offset at zero, and IB is 11 units of the same
  arrays, so the tuning steps are counts of equal units.
- The X-to-Z voltage buffer is a closed loop (PMOS pair, NMOS mirror, PMOS follower) compensated for
  the 2 pF load of the next stage.

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. The last line of a run is its verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45 with OSDI, and the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk).
- KLayout 0.30 with the kit's PCell library, Magic and Netgen (for the sign-off's DRC, LVS and extraction),
  and Python 3 with KLayout's Python module (layout/rules.py and its tests).
- Tcl 8.6 (`tclsh`), GNU make and patch.
- OpenVAF, which compiles the Verilog-A model for ngspice's OSDI. It has no Debian package, and CI
  stops with a message if it is missing.
- gnuplot (Debian's gnuplot-nox) for `make datasheet` only, outside CI.

Sylvect has no synthesised logic: the code comes from pins. A frequency-locked loop that sets the code
against a reference clock is later work.

## Use

| Command | What it does |
|---|---|
| `make layout` | draws the core into build/gds/sylvect_core.gds |
| `make layout-png` | redraws doc/layout.png from the built core |
| `make tune` | the tune bench at tt, printing f0 for every code, the largest step and the span |
| `make rules` | our own LU.b and wide-metal measurement on the built core |
| `make lef` | writes the LEF abstract with Magic (layout/lef.tcl) to build/lef/sylvect_core.lef, with every routing layer from Metal1 to TopMetal2 obstructed over the whole cell except at the pins; `make lef LEF_CELL=sylvect` writes build/lef/sylvect.lef once `make layout` draws the macro |
| `make model` | compiles model/sylvect_vcii.va into build/model/sylvect_vcii.osdi |
| `make test` | regenerates the DAC arrays, draws the core, compiles the model, runs the measurement and fit tests and the rule measurement, prints the open items and runs `signoff run` on every configuration in signoff/ |
| `make crossings` | outside CI: the block benches and tune at 17 crossings, and the table in doc/crossings.rst |
| `make sweeps` | outside CI: BP and LP THD against input level on the model at codes 0, 8 and 15 and every corner, one point of each on the transistors at tt, and the table in doc/sweeps.rst |
| `make datasheet` | outside CI: the datasheet's benches on the extracted core and the plots in doc/img |
| `make mismatch200` | outside CI: the two coverage rows with 200 mismatch samples each |
| `make sensitivity` | outside CI: sigma(f0) with mismatch on in one group of devices at a time, on the schematic |
| `signoff sim signoff/sylvect.toml BENCH --corner CORNER` | one bench at one corner, while designing |

Every target builds the layout, the model and the DAC arrays that it needs, so each one runs on a fresh
clone. CI (`.ci/run`) installs what is missing and calls `make test`.

## Model

model/sylvect_vcii.va is a Verilog-A VCII- of the core, compiled by OpenVAF (`make model`). The model
bench fits it to the extracted core at each corner and writes a subcircuit sylvect_core around it,
vcii.spice, in its run folder, which a deck can include in place of the core. CI holds its f0 to the
transistors' over the 16 codes (row model_f0), and `make sweeps` runs the long THD sweeps on it
(doc/sweeps.rst). The datasheet's model section lists its equations and its parameters at each corner.

## Open items

signoff/pending lists every row, part and fault that is not met or not built yet, each with its reason.
`make test` prints it. It holds one item: the whole-filter macro sylvect (core, C1, C2, R2 and RAG drawn
as one cell, with its LEF), whose locked limits are copied to signoff/sylvect_macro.limits.toml and
which no configuration runs yet.

## CI time

A whole `bash .ci/run` on a clean clone, with an empty HOME, took 1401 s (23 minutes) on this 8-core
machine (2026-12-24, commit ee29408), against the 25 minutes that leave room for the whole-filter macro.
Of that, `signoff run signoff/sylvect.toml` spent 835 s on its rows at five corners, four 30-sample rows
and the model bench on the extracted core, and 320 s on the four circuit faults, and `signoff run
signoff/sylvect_core.toml` about 3.7 minutes on DRC, LVS, extraction, f0 at code 15 at five corners and
the layout fault. That run ended SIGNOFF PASS on both configurations, and the results above are its
figures. The run of the commit before it (48e492f), with the same circuit and longer benches, took
1982 s; the design notes give the changes and what each did to the figures.
