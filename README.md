# Sylvect

Sylvect is an electronically tuned second-order low-pass and band-pass filter IP, the channel filter of a
low-IF receiver on IHP SG13G2. One second-generation voltage conveyor (VCII-) with C1, C2 and R2 makes
the filter. The input resistance ry of a common-gate stage at the Y port takes the place of a resistor,
and a 4-bit binary-weighted control-current DAC sets ry, so the code tunes f0 from about 1.21 MHz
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
                                          R2 || C2 to AG    +- ZSENSE-+
         +------------------- sylvect_core ----------------------+
         C1, C2 and R2 are kit instances in the top cell sylvect, which ties ZSENSE to Z.
```

| Subcircuit | File | Contents |
|---|---|---|
| sylvect_bias | circuit/bias.spice | IREF into an NMOS diode, mirrors to the DAC reference and the buffer bias |
| sylvect_dac | circuit/dac.spice | unit references, pin inverters, switch drivers |
| sylvect_dac_arrays | circuit/dac_arrays.spice | the four unit arrays, typed out by circuit/dac_arrays.tcl |
| sylvect_current_buffer | circuit/current_buffer.spice | M1, M2, the node-2 diode and its mirror to X |
| sylvect_voltage_buffer | circuit/voltage_buffer.spice | PMOS pair, NMOS mirror load, PMOS follower, Cc |
| sylvect_core | circuit/core.spice | the blocks above; the drawn core, from layout/sylvect_core.py |
| sylvect_filter, sylvect | circuit/filter.spice | core, C1 and C2 (cap_cmim), R2 (rppd); sylvect ties ZSENSE to Z |

## Ports of sylvect

| Port | Function | Level |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| AG | analog ground | VDD/2, source impedance at most 50 Ohm up to 10 MHz; the source must sink the 25 uA that leaves the pin (23.0 uA at code 15, fast_hot) |
| IREF | reference current | 10 uA x T/300.15 K into the pin, from a source at VDD |
| D3..D0 | tuning code, D3 the MSB | 3.3 V CMOS, always driven; code 0 gives the lowest f0 |
| VIN | BP input, through C1 | driven through 50 Ohm |
| IIN | LP input (the Y node) | current from a source of 1 MOhm or more |
| Z | output | load 2 pF parallel 20 kOhm to AG |

The AG source impedance matters: it subtracts from ry, so a 200 Ohm source raises f0 at code 0 by about
4 % at the fast corner (see the design review).

## Results at the typical corner

All figures come from the schematic (transistors of the core with estimated wire loads, kit C1, C2 and
R2), in the run `signoff run signoff/sylvect.toml` of 2026-12-24, at tt (3.3 V, 27 C). The core is not
drawn yet, so no figure here is extracted.

| Row | Limit | tt | Bench |
|---|---|---|---|
| BP f0, code 0 | at most 1.45 MHz (every corner) | 1.209 MHz | tune |
| BP f0, code 15 | at least 1.55 MHz (every corner) | 1.850 MHz | tune |
| Largest step between adjacent codes | at most 5 % | 4.43 % | tune |
| Codes whose f0 does not rise | 0 | 0 | tune |
| Span, f0 at code 15 over code 0 (stretch) | at least 1.40 | 1.530 | tune |
| sigma(f0)/f0 at code 8, 30 samples | at most 2 % | 0.51 % | match |
| Z offset at code 15, mean and 3 sigma, 30 samples | within 20 mV | 6.9 mV | offset |
| Z buffer phase margin | at least 50 deg | 63.6 deg (crossover 9.4 MHz) | loop |
| Start-up, settling to 1 mV after the supply ramp | at most 50 us | 0.87 us | startup |
| BP THD at f0, 20 mVpp, worst of codes 0, 8, 15 | at most 3 % | 1.75 % | thd_bp |
| LP THD at f0, 2 uApp (stretch) | at most 2 % | 1.17 % | thd_lp |
| Power at code 15 | at most 500 uW | 341 uW | power |
| BP selectivity, code 8 | at least 6 dB | 10.6 dB | filter |
| LP selectivity, code 8 | at least 30 dB | 47.8 dB | filter |
| Model f0 against transistors | within 3 % | not built yet | model |

Every row that the specification holds at every corner is also met at slow_cold and fast_hot in the same
run.
`signoff run` writes the whole table, with the worst corner of each row, to
build/signoff/sylvect/spec/table.md.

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
- Tcl 8.6 (`tclsh`) and GNU make.

## Use

| Command | What it does |
|---|---|
| `make tune` | the tune bench at tt, printing f0 for every code, the largest step and the span |
| `make test` | regenerates the DAC arrays, runs the measurement tests, prints the open items and runs `signoff run` on every configuration in signoff/ |
| `signoff sim signoff/sylvect.toml BENCH --corner CORNER` | one bench at one corner, while designing |

CI (`.ci/run`) installs what is missing and calls `make test`.

## Open items

signoff/pending lists every row, part and fault that is not met or not built yet, each with its reason.
`make test` prints it.

## CI time

A whole `bash .ci/run` on a clean clone took 81 s on this 8-core machine (2026-12-24), of which the
`signoff run` took 80 s for about 80 ngspice runs. One transient, the 110 us start-up run at tt, took
9.7 s (`signoff sim signoff/sylvect.toml startup --corner tt`), and each THD bench takes about 30 s for its
three codes.
