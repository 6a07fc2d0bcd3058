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
         The macro sylvect draws C1, C2, R2 and RAG from the kit's PCells around the core, and ties ZSENSE to Z.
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
| sylvect_filter, sylvect | circuit/filter.spice | core, C1 and C2 (cap_cmim), R2 and RAG (rppd); sylvect ties ZSENSE to Z; the drawn macro, from layout/sylvect.py |

## Ports of sylvect

The macro is 347.52 by 360.11 um (125,150 um2), its origin at the lower left corner. Positions are the
centre of each pin's shape in the LEF (build/lef/sylvect.lef, `make lef`), x along the bottom and top
edges and y along the left edge.

| Port | Function | Level | Side, layer | Position (um) |
|---|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | top, Metal3 1.1 um | x 173.40 |
| VSS | supply return | 0 V | top, Metal3 1.1 um | x 174.84 |
| AG | analog ground | VDD/2; the source impedance and offset that coverage allows, and the current the source must sink, are in the datasheet's operating conditions | left, Metal3 20 um | y 176.40 |
| IREF | reference current | 10 uA x T/300.15 K into the pin, from a source at VDD; turning it off powers the filter down | bottom, Metal3 0.26 um | x 165.24 |
| D3..D0 | tuning code, D3 the MSB | 3.3 V CMOS, always driven; code 0 gives the lowest f0 | top, Metal3 0.26 um | x 170.04, 170.52, 171.00, 171.48 |
| VIN | BP input, through C1 | driven through 50 Ohm | left, Metal5 10 um | y 64.00 |
| IIN | LP input (the Y node) | current from a source of 1 MOhm or more; the capacitance it may add is in the datasheet | left, TopMetal1 3 um | y 109.00 |
| Z | output | load 2 pF parallel 20 kOhm to AG; the range that coverage allows is in the datasheet | top, Metal3 0.26 um | x 156.60 |

Turning IREF off powers the filter down, since every branch is a copy of it. A detector in the core
then releases Z to AG through its load, and VDD and AG carry leakage only. When IREF returns, Z is back
within 1 mV of its level in about 3 us. A tone at f0 is back within 1 % and 0.5 degrees of its final
response in 17.5 us at most (code 15, slow_cold), once the detector's timer has run out 12 to 17 us
after IREF returns (CI run of commit b41c3fc, below). The datasheet gives the figures at every corner.

The filter carries about 40 Ohm of its own (RAG) between the AG pin and the core, C2 and R2, because
f0 depends on the impedance in series with M1's source. The benches drive AG through 10 Ohm.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the operating conditions, every row over the
five corners, f0 for every code, the responses, noise, PSRR, power, start-up, code changes, linearity and
the model.

## Results

Every figure below is from the run of `bash .ci/run` on a clean clone on 2026-12-25 (commit b41c3fc), in
which `signoff run signoff/sylvect.toml` simulated the drawn macro sylvect extracted by `signoff extract`
(transistors with their layout junctions, the kit's cap_cmim and rppd as drawn, and the wiring
capacitance of core and macro). The loop bench, which opens ZSENSE, and the model bench ran the
extracted core with the kit's C1, C2, R2 and RAG from the schematic. Each row is held at every corner
unless its limit names one; the worst corner is given.

| Row | Limit | Worst | View | Corner | Bench |
|---|---|---|---|---|---|
| BP f0, code 0 | at most 1.45 MHz | 1.4173 MHz | extracted macro | fast_cold | tune |
| BP f0, code 15 | at least 1.55 MHz | 1.5824 MHz | extracted macro | slow_hot | tune |
| Largest step between adjacent codes | at most 5 % | 4.29 % | extracted macro | tt | tune |
| Codes whose f0 does not rise | 0 | 0 | extracted macro | every corner | tune |
| Span, f0 at code 15 over code 0 (stretch) | at least 1.40 at tt | 1.542 | extracted macro | tt | tune |
| sigma(f0)/f0 at code 8, 30 samples | at most 2 % at tt | 0.20 % | extracted macro | tt | match |
| Z offset at code 15, mean and 3 sigma, 30 samples | within 20 mV at tt | -2.4 to 6.8 mV | extracted macro | tt | offset |
| Z buffer phase margin | at least 50 deg | 60.5 deg | extracted core | fast_cold | loop |
| Start-up, settling to 1 mV after the supply ramp, worse of codes 0 and 15 | at most 50 us | 1.31 us | extracted macro | slow_hot | startup |
| BP THD at f0, 20 mVpp, worst of codes 0, 8, 15 | at most 3 % | 2.40 % | extracted macro | fast_cold | thd_bp |
| LP THD at f0, 2 uApp (stretch) | at most 2 % | 1.54 % | extracted macro | fast_cold | thd_lp |
| Power at code 15 | at most 500 uW at tt | 411 uW | extracted macro | tt | power |
| BP selectivity, code 8 | at least 6 dB | 10.2 dB | extracted macro | slow_hot | filter |
| LP selectivity, code 8 | at least 30 dB at tt | 47.4 dB | extracted macro | tt | filter |
| Model f0 against transistors, 16 codes | within 3 % | 1.85 % (Z against the AG source) | model against extracted core | slow_cold | model |
| Model's own largest step (own row) | at most 5 % at tt | 4.24 % | model | tt | model |
| Model's codes whose f0 does not rise (own row) | 0 at tt | 0 | model | tt | model |
| BP f0, code 0, mean plus 3 sigma of 30 samples (own row) | at most 1.45 MHz at fast_cold | 1.4277 MHz | extracted macro | fast_cold | cover_code0 |
| BP f0, code 15, mean minus 3 sigma of 30 samples (own row) | at least 1.55 MHz at slow_hot | 1.5730 MHz | extracted macro | slow_hot | cover_code15 |
| VDD current with IREF off, worse of codes 0 and 15 (own row) | at most 1 uA | 0.140 uA | extracted macro | fast_hot | power_down |
| AG current with IREF off (own row) | at most 1 uA | 0.053 uA | extracted macro | fast_hot | power_down |
| Z less AG with IREF off (own row) | within 50 mV | 0.35 mV | extracted macro | slow_hot | power_down |
| Wake-up, settling to 1 mV after IREF returns (own row) | at most 20 us | 3.46 us | extracted macro | slow_hot | power_down |
| Wake-up, a tone at f0 within 1 % and 0.5 deg of its final response after IREF returns, worse of codes 0 and 15 (own row) | at most 20 us | 17.5 us | extracted macro | slow_cold | wake_response |
| Start-up, the same tone after the supply ramp (own row) | at most 50 us | 9.25 us | extracted macro | slow_cold | wake_response |
| Capacitance that the macro's wiring adds at Y (own row) | at most 100 fF | 42.4 fF | both extractions | tt | parasitics |
| Capacitance that the macro's wiring adds at X (own row) | at most 100 fF | 46.4 fF | both extractions | tt | parasitics |

`signoff run signoff/sylvect.toml` ends SIGNOFF PASS, with the five planted faults caught (faults
check): an extra unit in the Y sink's MSB group (fails tuning_step, 6.30 % at fast_cold, and
model_tuning_step, 5.71 % at tt, as a second entry), a short compensation capacitor (fails
phase_margin), the power-down detector drawn without its leak (fails wakeup), and the loop's f1 window
driving both sources at once (fails logic_failures, 108 of 112 cases). Each fault's build
runs `make layout`, which redraws the macro from the patched core. In the same run `signoff run
signoff/sylvect_core.toml` ends SIGNOFF PASS (zero DRC errors in the kit's deck, an LVS match, f0 at code
15 of 1.5824 MHz at slow_hot on the extracted core, the planted layout fault caught), and so does
`signoff run signoff/sylvect_macro.toml`: zero DRC errors, an LVS match of 171 devices and 11 ports, the
LEF's 11 pins and size with no metal outside a pin or obstruction, f0 at code 15 of 1.5824 MHz at
slow_hot (least of the five corners) on the extracted macro, and the ZSENSE tie left out caught by its
LVS. The runs write their tables to build/signoff/NAME/spec/table.md. signoff/pending holds only the
frequency-locked loop's later work (Open items). The datasheet gives every row with its minimum, typical and maximum, f0 for every code at every corner, and
the power-down figures at every corner, from the same run.

The 30-sample rows are new draws against the run of commit ee29408, because the extracted netlist's
devices and their order changed with the macro. sigma(f0)/f0 at tt read 0.15 % there and reads 0.20 %
here.

f0 at the five corners on the extracted macro, in MHz, with the phase margin on the extracted core:

| Corner | Process, supply, temperature, passives | Code 0 | Code 15 | Largest step | Phase margin |
|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C, typical | 1.2001 | 1.8508 | 4.29 % | 63.3 deg |
| slow_cold | ss, 3.0 V, -40 C, wcs | 1.0444 | 1.6019 | 4.28 % | 65.0 deg |
| fast_hot | ff, 3.6 V, 85 C, bcs | 1.3984 | 2.1659 | 4.28 % | 61.1 deg |
| slow_hot | ss, 3.0 V, 85 C, wcs | 1.0323 | 1.5824 | 4.26 % | 65.3 deg |
| fast_cold | ff, 3.6 V, -40 C, bcs | 1.4173 | 2.2003 | 4.29 % | 60.5 deg |

The coverage budget at each end is the margin at its worst corner less three sigma of mismatch there:
22.3 kHz (1.54 %) at code 0, fast_cold, and 23.0 kHz (1.48 %) at code 15, slow_hot, 0.06 points apart,
with C1 re-centred on the extracted macro. The design notes give each term and its run. The crossings of the specification's ranges that the five corners leave out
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

### Whole-filter macro

![sylvect](doc/macro.png)

The macro sylvect (347.52 by 360.11 um, 125,150 um2) is drawn by layout/sylvect.py, a KLayout script of
its own. It places the core's GDS as a child cell and draws C1 (four 56.7 um cmim squares) and C2
(four 67 um squares) on its left, where the core's ports are, R2 upright in the 14 um channel between
the plates and the core's bus, and RAG on its side between the two capacitors, all from the kit's
PCells, with every wire by coordinates from the core's trunk labels:

- each capacitor's top plate on the node that the core drives or senses (IIN and Y for C1, X for C2),
  joined to its trunk by a 0.5 um Metal4 wire across the bus; the bottom plates on VIN and AGI, and
  no other net under a capacitor
- the AG return a star at RAG's inner pad (AGI), with the core's AG trunk (a 3 um Metal4 branch and a
  Metal4 strap down the trunk), R2's bottom end (Metal2) and C2's bottom plate (Metal5) each on a wire
  of its own
- ZSENSE tied to Z on Metal4 beside the Z trunk, inside the macro
- the pins on metal at the edge: the code, supply and output pins on top, where the core's trunks end,
  IREF at the bottom, and VIN, IIN and AG on the left beside the passives (Ports of sylvect, above)

VDD and VSS carry at most about 150 uA (536 uW at 3.6 V, fast_hot, code 15), 0.58 mA/um on the core's
0.26 um Metal3 trunks and 0.14 mA/um at the 1.1 um pins, against the 2 mA/um average DC current
density that the kit's technology LEF (sg13g2_tech.lef) gives Metal3.

`make layout` draws the core and then the macro from the core's GDS, so a patched core always reaches
the macro. `make lef` writes build/lef/sylvect.lef with Magic (layout/lef.tcl): CLASS BLOCK, the eleven
pins, and every routing layer from Metal1 to TopMetal2 obstructed over the whole macro except at the
pins, so that no receiver's wire crosses C1, C2, Y or X. `make layout-png` redraws doc/macro.png, on
poly, Metal3 to TopMetal1, the MIM and the boundary.

The macro's wiring adds to the core's nets, in the parasitics bench (`signoff sim signoff/sylvect.toml
parasitics --corner tt`, 2026-12-24, layout of commit 81d7c31), counted to ground and to every other net:

| Net | Extracted core | Extracted macro | Added |
|---|---|---|---|
| Y (IIN) | 463.5 fF | 506.0 fF | 42.4 fF |
| X | 571.6 fF | 618.0 fF | 46.4 fF |
| N2 | 173.2 fF | 173.7 fF | 0.5 fF |
| Z | 105.7 fF | 124.1 fF | 18.4 fF |

Y and X each stay under the 100 fF that the plan allows (own rows macro_wiring_y and macro_wiring_x).

`make rules` measures two of the kit's rules on both GDS files with our own script (layout/rules.py).
In the CI run above it reads 11.6 um as the farthest any part of an N+ area outside a well lies from a
substrate tie (LU.b, at most 20 um) in the core and in the macro. In the core no space beside a wide
line falls within the script's search (2.2 um on Metal1, 2.4 um on Metal2 to Metal5, 6 um beside a line
wider than 10 um). In the macro the capacitor plates, the AG pin and the wider branches bring the
wide-metal rules in, and the least spaces beside them read 0.50 um on Metal2, 0.34 um on Metal3 and 0.80 um
on Metal5 (M2.e, M3.e and M5.e, at least 0.24 um), with no space below 6 um beside a line wider than
10 um (M3.f and M5.f, at least 0.6 um).

## Frequency-locked loop

The loop sets the code against a reference clock, so that a receiver gives Sylvect a clock instead of
running a tuning loop of its own. It balances the BP magnitude at f1 = f_T/sqrt(2) against
f2 = sqrt(2) f_T, which lies 0.16 to 0.41 % below the BP peak at tt (decision_noise bench, CI run of commit b41c3fc). Two matched
current sources drive three-level waves into IIN (+I for 120 degrees, zero for 60, -I for 120, zero for
60), each alone for half of the f1 window and both together in the f2 window, so that the factor 2
between the two stimuli is exact to first order in their mismatch. They scale with the code as the Y
sink does, (11 + code)/16 units. Z is AC-coupled into a Gilbert-cell power detector whose output a fully
differential integrator, chopped at its input and its output, integrates with one sign over the f1
window and the other over the f2 window, and a clocked comparator decides. Four short decisions from the
MSB find the boundary code k, and one long decision between k and k + 1 (skipped at k = 15) sums both
codes' windows.

The loop is a wrapper around the macro, sylvect_tuned in circuit/tuned.spice, which reaches the filter
only through its pins (IIN, Z, AG, IREF and the code pins), so the drawn core and macro are unchanged.
Its blocks are schematics, and its logic is RTL (rtl/, SystemVerilog), which the benches run in Icarus
through ngspice's d_cosim, with the level shifters and everything after them on transistors.

| Block | File | Contents |
|---|---|---|
| sylvect_loop | circuit/tuned.spice | the loop's blocks below; sylvect_tuned holds sylvect and sylvect_loop |
| sylvect_fll_logic | circuit/fll_logic.spice | the RTL through d_cosim, with 1.2 V output buffers on DVDD |
| sylvect_clock_gate | circuit/clock_gate.spice | CLK to the 3.3 V side only while a calibration is asked for |
| sylvect_shift_up, sylvect_shift_down | circuit/level_shift.spice | 1.2 to 3.3 V (low without DVDD) and 3.3 to 1.2 V (low without VDD) |
| sylvect_retime | circuit/retime.spice | 3.3 V flip-flop that retimes each steering line on the shifted clock |
| sylvect_stimulus | circuit/stimulus.spice | the two sources, scaled with the code, and their make-before-break steering |
| sylvect_loop_enable | circuit/loop_enable.spice | ON = EN and active and a clock-present one-shot |
| sylvect_detector | circuit/detector.spice | AC coupling from Z and AG, Gilbert-cell power detector |
| sylvect_integrator | circuit/integrator.spice | chopped fully differential integrator, 2 x 0.49 pF |
| sylvect_comparator | circuit/comparator.spice | clocked latch and a holding latch for DECISION |
| sylvect_ready | circuit/ready.spice | READY: IREF present and VDD good, biased only while active |
| sylvect_code_select | circuit/code_select.spice | a latch for the loop's code and the two-way select in front of D3 to D0 |

| Pin of sylvect_tuned | Function | Level |
|---|---|---|
| DVDD, DVSS | the logic's supply | 1.08 to 1.32 V |
| CLK | reference clock, 16.97 f_T (25.46 MHz for 1.5 MHz) | DVDD CMOS |
| RSTN | reset of the logic, low active | DVDD CMOS |
| CAL | a rising edge starts a calibration | DVDD CMOS |
| EN | high: the loop's code drives the DAC; low: D3 to D0 do | 3.3 V CMOS, like D3 to D0 |
| DONE | high once a calibration has locked; low from CAL's edge until then | DVDD CMOS |

A receiver mutes its mixer (VIN keeps its source impedance), sets EN high, runs CLK at 16.97 f_T and
raises CAL, for example together with IREF after a power-down. DONE falls at CAL's edge. The logic waits
until READY has been high for 792 clock cycles (30 us at 26.4 MHz), searches, and raises DONE with the
code held in a 3.3 V latch, which keeps it if DVDD or CLK goes away. Four cycles after its active level
falls, the logic drives its code lines low, so that no level shifter holds a high input in idle, and it
puts the held code back on them in the cycle a new calibration starts. The clock may then stop. If READY
falls during a search, the logic puts back the code held before CAL and DONE stays low. With the
product's windows (20 periods of f1 a window, 40 pairs at each code of the last decision) a lock takes
about 85,800 cycles, 3.4 ms at 25.46 MHz (fll_logic bench in the CI run of commit b41c3fc). With EN low the loop does nothing, and the
pins set the code as before.

Results at tt:

Every figure below is from the CI run of 2026-12-25 (`bash .ci/run` on a clean clone of commit
b69ae4a), on transistors at tt unless a row says otherwise, but the lock and balance rows, which come
from runs outside CI (signoff/pending).

| Row (own) | Limit | Figure | Bench |
|---|---|---|---|
| f2 over f1 fundamental of the stimulus into 3 kOhm, less 2, worse of codes 0 and 15, DVDD 1.08, 1.2 and 1.32 V | within 0.04 % | 0.0077 % at 1.08 V (code 15; code 0 at most 0.0021 %) | stimulus |
| Detector: equal tones at f1 and f2 with +-20 mV DC at Z, residual as a share of one window | within 0.1 % | 0.079 % | detector |
| 3 sigma of the last decision in f0, from Z's noise at the product's windows, worst of codes 0, 8, 15 | at most 0.3 % | 0.290 % (code 15; one short decision 0.87 %) | decision_noise |
| Failed cases of the logic's testbench, 112 cases | 0 | 0 | fll_logic |
| Worst locked f0 against the target, targets across the range, with the comparator model's noise | within 3 % | 2.29 % (89 locks at the nearest code, 10 one code off) | fll_logic |
| VDD current of the loop, idle after reset (the code lines read low as after DONE), EN high, CLK running | at most 0.1 uA | 0.008 uA | idle |
| Current into IIN with DVDD absent | at most 10 pA | 1.65 pA | idle |
| Current into IIN after CLK stops mid-search (the stimulus ran at 0.70 uA rms and let go 1.9 us after the last edge) | at most 10 pA | 1.65 pA | idle |
| Change of the code at the macro's pins after CLK stops mid-search | 0 | 0 (code 8 held) | idle |
| Wake-up by a tone at f0 after IREF returns over 50 us, from the end of the ramp, code 15, every corner (extracted macro) | at most 30 us | 21.5 us (slow_hot) | wake_response |
| VDD above which READY reads good, IREF present, every corner | at most 3.0 V | 2.79 V (slow_cold; 2.10 to 2.48 V at the others) | ready |
| Lock at 1.5 MHz with CAL raised with IREF's return | within 3 % | not run: the decisions below go one way, so a lock would end at code 0 | lock |
| One decision each side of f0 at codes 0, 8 and 15, target f0 x (1 -+ 1 %) | both correct | missed: both sides decide "lower the code" at every code (integrator -0.20 and -0.20 mV at code 0, -1.37 and -1.29 mV at code 8, -6.96 and -6.31 mV at code 15), schematic, commit b63a9ca | balance_code0, 8, 15 |

The balance benches run outside CI (`make balance`, about 20 minutes of CPU a side with KLU and reltol
1e-3; a comparison with the project's 1e-4 was not run). Their decisions go one way because the
filter's DC level at Z is still moving 4 us after the loop's ON rises (19.5 mV below AG at code 15,
against +2.4 mV with the loop off), which the AC-coupled detector reads as power; the design notes give
the runs, and signoff/pending the open work. The coupling is now released before the guard's tone,
which removed a first error of this kind, and the detector chain alone, fed with the loop's own Z
waveform, balances within 0.11 %.

The balance point lies 0.16 % (code 0), 0.25 % (code 8) and 0.41 % (code 15) below the BP peak, and the
ratio of the two BP magnitudes moves by 0.43, 0.31 and 0.24 % per 1 % of f0 there (decision_noise
bench). The benches shorten only what a noiseless bench allows: the stimulus and detector benches drive
their control lines from stand-in pulses through the loop's own CMOS stages, the lock and balance
benches run the RTL with windows of 2 periods of f1 (sylvect_fll_bench, fll_fixed_0, 8 and 15), and the idle bench
runs it with READY waited for 24 cycles and 2 periods after each code change (sylvect_fll_quick, see
`make rtl` under Use). The logic's testbench runs the product's windows. With the clock
stopped before DONE the loop draws about 3 uA from VDD (its active level stays high), so a receiver that
stops the clock mid-calibration should pulse RSTN.

What is not built yet stands in signoff/pending: the loop's corners and mismatch, the balance (its
decisions go one way), the lock on transistors (not run), the tune and coverage benches on
sylvect_tuned (no clean run), the idle current read after a lock, the logic through the kit's OpenROAD
flow, and the loop drawn into the macro.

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
- KLayout 0.30 with the kit's PCell library (both layout scripts), Magic and Netgen (for the sign-off's
  DRC, LVS and extraction, and Magic for `make lef`), and Python 3 with KLayout's Python module
  (layout/rules.py and its tests).
- Tcl 8.6 (`tclsh`), GNU make and patch.
- OpenVAF, which compiles the Verilog-A model for ngspice's OSDI. It has no Debian package, and CI
  stops with a message if it is missing.
- Icarus Verilog (`iverilog` and `vvp`, version 13 on this machine) for the loop's logic and its
  testbench, and ngspice's Icarus bridge for d_cosim (ivlng.so, ivlng.vpi and Icarus's engine as a
  library, libvvp.so, beside ngspice's code models), through which the benches run the logic. CI stops
  with a message if the bridge is missing.
- gnuplot (Debian's gnuplot-nox) for `make datasheet` only, outside CI.

The loop's logic (rtl/) is RTL only: it has not been through the kit's OpenROAD flow yet.

## Use

| Command | What it does |
|---|---|
| `make layout` | draws the core into build/gds/sylvect_core.gds and then the macro, from the core's GDS, into build/gds/sylvect.gds |
| `make layout-png` | redraws doc/layout.png from the built core and doc/macro.png from the built macro |
| `make tune` | the tune bench at tt, printing f0 for every code, the largest step and the span |
| `make rules` | our own LU.b and wide-metal measurement on the built core and on the built macro |
| `make lef` | writes the macro's LEF abstract with Magic (layout/lef.tcl) to build/lef/sylvect.lef, with every routing layer from Metal1 to TopMetal2 obstructed over the whole macro except at the pins; `make lef LEF_CELL=sylvect_core` writes the core's |
| `make model` | compiles model/sylvect_vcii.va into build/model/sylvect_vcii.osdi |
| `make rtl` | compiles the loop's logic for d_cosim into build/rtl: sylvect_fll (the product's windows), sylvect_fll_bench (windows of 2 periods of f1 and 2 pairs, for the benches) and sylvect_fll_quick (also READY waited for 24 cycles and 2 periods after every code change, for the idle bench) |
| `make lock` | outside CI: locks of sylvect_tuned at 1.45, 1.5 and 1.55 MHz, CAL raised with IREF's return, on the schematic, with the bench's windows (about 2.5 hours of CPU each) |
| `make balance` | outside CI: one decision each side of f0 at codes 0, 8 and 15, on the schematic (six runs of about 20 minutes of CPU) |
| `make test` | regenerates the DAC arrays, draws the core and the macro, compiles the model and the logic, runs the measurement and fit tests and the rule measurement, prints the open items, writes the LEF and runs `signoff run` on every configuration in signoff/ |
| `make crossings` | outside CI: the block benches and tune at 17 crossings, and the table in doc/crossings.rst |
| `make sweeps` | outside CI: BP and LP THD against input level on the model at codes 0, 8 and 15 and every corner, one point of each on the transistors at tt, and the table in doc/sweeps.rst |
| `make datasheet` | outside CI: the datasheet's benches on the extracted macro and the plots in doc/img |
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

signoff/pending lists every row, part and fault that is not met or not built yet, each with its reason,
and `make test` prints it. Every row of the three configurations is met. What stands open is the
frequency-locked loop's: its balance decisions, which go one way on transistors at every code, the lock
on transistors, which has not been run, its corners and mismatch, the tune and coverage benches on
sylvect_tuned, the idle current read after a lock, the logic through the kit's OpenROAD flow, and the
loop drawn into the macro with its pins.

## CI time

A whole `bash .ci/run` on a clean clone, with an empty HOME, took 1647 s (27.5 minutes) on this 8-core
machine (2026-12-25, 09:34 to 10:01 UTC, commit b69ae4a), under the 30 minutes that CI aims at. Of
that, `signoff run signoff/sylvect.toml` spent 1103 s on its rows and 301 s on the five faults, and the
core's and the macro's configurations took the rest; the three configurations ended SIGNOFF PASS. The
run before (commit b41c3fc, 1793 s, 1233 s on the rows) had its two longest benches, wake_response and
idle, start after 550 s and 800 s, since signoff starts the benches in the order of their first rows;
their rows now stand first among the project's own, which took about 130 s off the rows although the
stimulus bench now runs two codes (about 340 s of CPU a run) and the ready bench was added.

The next clean-clone run, of commit 71dd43f (2026-12-25, 19:05 to 19:46 UTC), ran exactly the circuits,
benches and configuration that CI ran at commit b69ae4a, since the commits between change documents and
decks outside CI only. It ended green but took 2468 s (41 minutes), 1581 s on the rows and 495 s on the
faults, over the 30-minute aim, with no other work on the machine. We have not found why the same run
took 50 % longer, and CI has no time in hand until it is found or the benches are shortened.
