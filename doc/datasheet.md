# Sylvect datasheet

Sylvect is a second-order low-pass and band-pass channel filter for a low-IF receiver on IHP SG13G2. One
second-generation voltage conveyor (VCII-) with C1, C2 and R2 makes the filter. The input resistance ry
of a common-gate stage at the Y port takes the place of a resistor, and a 4-bit control-current DAC sets
ry, so the code tunes the BP peak f0 from about 1.20 MHz (code 0) to 1.85 MHz (code 15) at tt. Over the
five corners every f0 from 1.45 to 1.55 MHz lies between the ends of the tuning range, so the radio's
tuning loop can always find a code for its channel. A voltage at VIN gives the BP output and a current at
IIN the LP output, both at the low-impedance Z port. The IP runs from one 3.0 to 3.6 V supply on sg13_hv
devices, with the analog ground AG and a PTAT reference current IREF from outside.

Every figure below names the run that made it and the view that was simulated: extracted (the drawn core
extracted with its wiring capacitance, with the kit's C1, C2, R2 and RAG), schematic, or model.

## Function

With tau1 = (C1 + Cy) ry, tau2 = (C2 + Cx) R2, beta the Y-to-X current gain (Ix = -beta Iy) and alpha the
X-to-Z voltage gain:

    BP   Vz/Vin = -alpha beta s C1 R2 / ((1 + s tau1)(1 + s tau2))
    LP   Vz/Iin = -alpha beta R2      / ((1 + s tau1)(1 + s tau2))
    w0 = 1/sqrt(tau1 tau2)    Q = sqrt(tau1 tau2)/(tau1 + tau2)

The poles are real, so Q stays below 0.5. tau1 is kept well below tau2, which keeps the Y swing small and
the common-gate input linear, and Q comes out between 0.33 and 0.41. The BP output is inverted at f0.

In weak inversion, with its bulk at VSS, the common gate's input resistance is ry = VT/I with no slope
factor. I is IB + k Iu, where IB is 11 units and k the code, and the units are copies of the PTAT IREF, so
ry and f0 hold steady over temperature. f0 grows as the square root of I. The largest step is the first,
about 4.3 %, and the span from code 0 to code 15 is about 1.54.

## Block diagram

```
    IREF ---> bias mirrors ---> DAC reference, buffer bias
    D3..D0 -> control DAC ----> unit arrays: Y sink (11 + code), node 1 (11 + code), node 2 (code), X sink (11)

    VIN -- C1 --+-- Y --> current buffer -- X --+--> voltage buffer --+-- Z -- next stage (2 pF || 20 kOhm to AG)
    IIN --------+    ry = 1/(gm + gmb) of M2    |           ^         |
                                       R2 || C2 to AGI      +- ZSENSE-+
         +------------------- sylvect_core ----------------------+
    AG -- RAG -- AGI: the core's ground, C2 and R2
```

C1 (19.3 pF, cap_cmim), C2 (27 pF, cap_cmim), R2 (10 kOhm, rppd) and RAG (about 40 Ohm, rppd) are kit
instances in the top cell sylvect, around the drawn core sylvect_core. The core holds the bias mirrors,
the DAC of unit mirrors, the current buffer (M1, M2 and the node-2 mirror to X) and the closed-loop
voltage buffer (PMOS pair, NMOS mirror load, PMOS follower, compensation capacitor).

## Ports

| Port | Function | Level |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| AG | analog ground | VDD/2; see the operating conditions for the source and the current it must sink |
| IREF | reference current | 10 uA x T/300.15 K into the pin, from a source at VDD |
| D3..D0 | tuning code, D3 the MSB | 3.3 V CMOS, always driven; code 0 gives the lowest f0 |
| VIN | BP input, through C1 | from a 50 Ohm source |
| IIN | LP input, the Y node | current from a source of 1 MOhm or more |
| Z | output | loaded by the next stage, 2 pF parallel 20 kOhm to AG nominal |

## Operating conditions

@@CONDITIONS@@

## Electrical characteristics

<!-- begin characteristics, written by doc/characteristics.tcl -->
<!-- end characteristics -->

## Response

Q and the BP peak gain (VIN to Z, at f0) come from the -3 dB points of the BP response. Responses bench
(bench/responses.sp) in `make datasheet` of 2026-12-24 (commit 33018a6), extracted:

| Corner | f0, codes 0 / 8 / 15 (MHz) | Q, codes 0 / 8 / 15 | Peak gain, codes 0 / 8 / 15 (dB) |
|---|---|---|---|
| tt | 1.2008 / 1.5733 / 1.8504 | 0.410 / 0.355 / 0.333 | -4.78 / -4.07 / -3.82 |
| slow_cold | 1.0449 / 1.3655 / 1.6014 | 0.398 / 0.343 / 0.320 | -4.66 / -4.01 / -3.77 |
| fast_hot | 1.3992 / 1.8368 / 2.1655 | 0.424 / 0.371 / 0.351 | -4.92 / -4.16 / -3.88 |
| slow_hot | 1.0326 / 1.3494 / 1.5821 | 0.395 / 0.341 / 0.318 | -4.64 / -4.00 / -3.77 |
| fast_cold | 1.4183 / 1.8636 / 2.2001 | 0.426 / 0.373 / 0.352 | -4.93 / -4.15 / -3.86 |

The responses bench finds f0 on a finer grid than the tune bench, so its f0 differs from the tune rows by
up to about 0.2 %. The plots show the BP (VIN to Z) and LP (IIN to Z) responses at tt and f0 against the
code at the five corners.

![BP and LP responses](img/bp_lp_response.png)

![f0 against code](img/f0_code.png)

## Noise and dynamic range

Output noise at Z from .noise on the whole filter, with VIN at rest behind its 50 Ohm source: the
spectral density at f0 and the noise integrated from f0/10 to 10 f0. Noise bench (bench/noise.sp) in
`make datasheet` of 2026-12-24 (commit 33018a6), extracted:

| Corner | Density at f0, codes 0 / 8 / 15 (nV/rtHz) | Integrated, codes 0 / 8 / 15 (uV rms) | BP gain at f0, codes 0 / 8 / 15 |
|---|---|---|---|
| tt | 30.9 / 30.4 / 30.1 | 104 / 117 / 124 | 0.577 / 0.626 / 0.644 |
| slow_cold | 27.2 / 26.7 / 26.5 | 85 / 95 / 101 | 0.585 / 0.630 / 0.648 |
| fast_hot | 33.8 / 33.3 / 33.1 | 126 / 140 / 146 | 0.568 / 0.620 / 0.640 |
| slow_hot | 34.8 / 34.2 / 33.9 | 108 / 121 / 128 | 0.586 / 0.631 / 0.648 |
| fast_cold | 26.4 / 26.0 / 25.8 | 99 / 111 / 116 | 0.567 / 0.620 / 0.641 |

Dynamic range is the output at the input that gives 3 % BP THD on the model (Linearity, below) over the
integrated output noise above, both in rms at Z:

| Corner | Code 0 | Code 8 | Code 15 |
|---|---|---|---|
| tt | 37.0 dB (36.4 mVpp in) | 40.0 dB (53.1 mVpp in) | 41.4 dB (63.8 mVpp in) |
| slow_cold | 37.5 dB (30.6 mVpp in) | 40.4 dB (45.1 mVpp in) | 41.9 dB (54.9 mVpp in) |
| fast_hot | 36.1 dB (40.1 mVpp in) | 39.1 dB (57.6 mVpp in) | 40.5 dB (68.1 mVpp in) |
| slow_hot | 39.2 dB (47.5 mVpp in) | 42.3 dB (70.2 mVpp in) | 43.7 dB (85.2 mVpp in) |
| fast_cold | 34.3 dB (25.8 mVpp in) | 37.2 dB (36.8 mVpp in) | 38.6 dB (43.6 mVpp in) |

The noise is integrated from f0/10 to 10 f0, wider than a receiver's channel, which sees less of it.

## Supply rejection

PSRR is the gain from VIN to Z over the gain from VDD to Z, both at the same frequency, with the code
pins following VDD as they would from logic on the same supply. PSRR bench (bench/psrr.sp) in `make
datasheet` of 2026-12-24 (commit 33018a6), extracted, in dB:

| Corner | 100 kHz, code 0 | 100 kHz, code 8 | 100 kHz, code 15 | f0, code 0 | f0, code 8 | f0, code 15 |
|---|---|---|---|---|---|---|
| tt | 27.9 | 26.1 | 19.9 | 26.1 | 26.1 | 25.9 |
| slow_cold | 28.4 | 26.3 | 20.3 | 26.8 | 26.8 | 26.5 |
| fast_hot | 27.3 | 26.0 | 19.6 | 25.3 | 25.3 | 25.2 |
| slow_hot | 28.5 | 26.8 | 20.7 | 27.0 | 26.9 | 26.6 |
| fast_cold | 27.1 | 25.4 | 19.3 | 25.1 | 25.2 | 25.1 |

At f0 the supply reaches Z at -31.6 to -29.0 dB, so 10 mV of ripple near f0 gives about 0.3 mV at Z. At
100 kHz, code 15, the BP gain is about -18 dB and the supply gain -37 to -40 dB, so PSRR there falls to
about 20 dB.

## Power

Power is that drawn from the supply, which also feeds the reference source, plus any power the AG source
delivers (none here: AG sinks the core's current). Power bench (bench/power.sp), `signoff sim
signoff/sylvect.toml power --corner tt,slow_cold,fast_hot,slow_hot,fast_cold` at commit 33018a6,
extracted, in uW:

| Corner | Code 0 | Code 15 |
|---|---|---|
| tt | 337 | 409 |
| slow_cold | 237 | 288 |
| fast_hot | 440 | 534 |
| slow_hot | 364 | 442 |
| fast_cold | 287 | 349 |

The specification's limit of 500 uW applies at tt. The supply current scales with VDD and with the PTAT
reference, so fast_hot (3.6 V, 85 C) draws the most.

## Start-up

The supply and AG ramp from 0 V in 10 us, with IREF following the supply as a real source would, and the
filter starts by itself, with no enable or start-up circuit. Start-up time runs from
the end of the ramp until Z stays within 1 mV of its final level, which comes from the operating point
at full supply. It is the specification's start-up row (at most 50 us), judged at code 0 at every corner
in the electrical characteristics above. At tt the startup_wave bench of `make datasheet` (2026-12-24,
commit 33018a6), extracted, reads 8.0 us, and the plot is its waveform.

![Start-up](img/startup.png)

## Code changes

The code pins were driven through 1 kOhm with 2 ns edges, with the filter idle (no input) and Z loaded
by 2 pF and 20 kOhm. The glitch is the largest excursion of Z from its new settled level, and the
settling time runs from the pin edge until Z stays within 1 mV of that level. The steps are held 60 us
each way. Code-step bench (bench/code_step.sp) in `make datasheet` of 2026-12-24 (commit 33018a6),
extracted:

| Step | Glitch, tt | Settling, tt | Glitch, slow_cold | Settling, slow_cold |
|---|---|---|---|---|
| 0 to 15 | -17.1 mV | 23.1 us | -16.4 mV | 26.0 us |
| 15 to 0 | +6.4 mV | 0.55 us | +5.2 mV | 0.60 us |
| 7 to 8 | +4.6 mV | 0.45 us | -4.0 mV | 0.37 us |
| 8 to 7 | -8.2 mV | 0.98 us | -7.6 mV | 1.04 us |

The step from 0 to 15 is the slow one. The PMOS units that it switches on pull their gate line down by
about 25 mV, and the line recovers through the long channel that isolates it from its diode, with a time
constant near 6 us at tt. That channel keeps the signal off the unit gates at f0 and is part of the f0
placement. The DC level of Z moves by 1.1 mV between codes 0 and 15 at tt (0.8 mV at slow_cold). A tuning
loop that steps one code at a time sees the one-LSB figures.

## Linearity

BP THD at f0 is a row of the specification (at most 3 % at 20 mVpp, on the extracted core at every
corner, in the electrical characteristics above). The long sweeps run the model, fitted to the extracted
core at each corner, from 5 to 100 mVpp at VIN and from 0.5 to 5 uApp at IIN, at codes 0, 8 and 15.
Their tables, with the input at which THD reaches 3 %, are in [sweeps.rst](sweeps.rst), from `make
sweeps` of 2026-12-24 06:36 UTC (commit 33018a6). THD grows about in proportion to the input, as the
second harmonic of the common gate's exponential law does, and is highest at code 0 and fast_cold, where
3 % is reached at 25.8 mVpp (BP) and 4.0 uApp (LP). One point of each sweep was also run on the
extracted core at code 8, tt: BP at 20 mVpp reads 1.12 % on the model and 1.38 % on the transistors,
and LP at 2 uApp 0.59 % and 0.72 %. The model reads about a fifth low at that point, so the 3 % inputs
above, and the dynamic range taken from them, may be optimistic by up to that much.

![THD against input](img/thd_sweep.png)

## Model

model/sylvect_vcii.va is a behavioural VCII- of the core in Verilog-A, for system simulation and for
records too long for the transistors (the linearity sweeps below). It reads the code from D3..D0 and
takes, for each code, ry, the Y-port pole fy, Cy and the common gate's bias current ib. The Y current is
ib (1 - exp(-v/(ib ry))) of the Y voltage lagged by fy, plus Cy, so the model distorts as the common gate
does. The conveyed current follows the same law through one pole fbeta, scaled by beta, and leaves X
beside rx and Cx. Z is alpha times V(X) through a second-order closed loop (falpha, qalpha) behind rz.
It uses only continuous-time constructs, and OpenVAF compiles it (`make model` writes
build/model/sylvect_vcii.osdi).

The model bench (`signoff sim signoff/sylvect.toml model --corner CORNER`) simulates the extracted core
at one corner: the Y port at every code (a DC sweep of +/-1.5 uA about the bias and an AC sweep), the X
port and the Z output at code 8. It fits the parameters, writes vcii.spice (a subcircuit sylvect_core
around the model, with its .model card) in its run folder, and runs the tune deck over the 16 codes on
the model and on the transistors in the same filter. A deck that loads the OSDI file (`pre_osdi` in its
control section) and includes vcii.spice in place of the extracted core simulates the filter on the
model. The comparison in the CI run:

@@MODELCMP@@

The parameters at each corner:

<!-- begin model parameters, written by doc/characteristics.tcl -->
<!-- end model parameters -->

## Layout

![sylvect_core](layout.png)

The core is 67,300 um2, drawn by layout/sylvect_core.py (KLayout, Python) from the kit's nmosHV,
pmosHV and cmim PCells, with its unit arrays in common centroid about their centre units, dummies and
guard rings. C1, C2, R2 and RAG are kit instances of the top cell, outside the drawn core. The README
describes the floorplan and gives the extracted wiring capacitance of the sensitive nets.

## Changes from the reference design

The technique is that of "A New Realization of Electronically Tunable Multiple-Input Single-Voltage
Output Second-Order LP/BP Filter Using VCII" (Safari, Barile, Ferri, Ragnoli and Stornelli, Electronics,
2022), Sections 2 to 4. Sylvect differs from it in these ways, each for a reason of the product:

- **Single supply and a mid-rail AG.** The paper's VCII runs from a split supply of plus and minus
  0.9 V in a 0.18 um process. The receiver has one 3.3 V supply, so every signal sits on AG at VDD/2,
  and all devices are the kit's 3.3 V sg13_hv ones.
- **Weak-inversion common gate with a PTAT reference.** In the paper the common gate runs in strong
  inversion, so ry falls as the square root of its bias current and follows the mobility over
  temperature. Here it runs in weak inversion with its bulk at VSS, so ry = VT/I with no slope factor,
  f0 grows as the square root of I, and a PTAT IREF makes I track VT, which holds ry and f0 over -40 to
  85 C.
- **A DAC of unit mirrors.** The paper tunes with an analog control current. Here a 4-bit DAC of equal
  unit mirrors sets it, since the receiver's tuning loop is digital. The bias IB is 11 units of the same
  arrays, so each tuning step is a count of units rather than a ratio of two mirror chains, and the
  same DAC feeds the equal copies to nodes 1 and 2 that hold the Y offset at zero, as the paper's
  control current does.
- **The closed-loop Z buffer.** The paper also closes a differential pair and a follower in a loop.
  Here the loop (PMOS pair, NMOS mirror, PMOS follower) has its own compensation capacitor of 0.49 pF,
  sized for the next stage's 2 pF and 20 kOhm with 60 degrees or more of phase margin at every corner,
  because the BP peak at a Q near 0.35 moves with the buffer's closed-loop response near f0.
- **f0 placed at five corners.** C1 is trimmed on the extracted core so that the two ends of the
  tuning range cover 1.45 to 1.55 MHz at the two worst corners (fast_cold at code 0 and slow_hot at
  code 15) with mismatch, rather than placed by the ideal formula, which leaves out moderate inversion,
  Cy, the node-2 pole, the buffer's response and the layout.

## Logic and later work

Sylvect has no synthesised logic: the code comes straight from the pins through the DAC's pin
inverters. A frequency-locked loop that sets the code against a reference clock is later work.

## Plots

| Plot | Made by |
|---|---|
| img/bp_lp_response.png, img/f0_code.png, img/startup.png | `make datasheet` (responses, tune and startup_wave benches, then `gnuplot doc/plots/datasheet.gp`) |
| img/thd_sweep.png | `make sweeps`, then `make datasheet` |
| layout.png | `make layout-png` |
