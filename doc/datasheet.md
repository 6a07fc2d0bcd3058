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
Runs at commit 33018a6 and 8496d50 were made before the power-down detector was added to the core. The
detector moves f0 at the coverage corners by 0.003 % or less and leaves the noise at tt as it was
(Noise and dynamic range), and the characteristics, power and power-down tables come from runs with it.

## Function

With tau1 = (C1 + Cy) ry, tau2 = (C2 + Cx) R2, beta the Y-to-X current gain (Ix = -beta Iy) and alpha the
X-to-Z voltage gain:

    BP   Vz/Vin = -alpha beta s C1 R2 / ((1 + s tau1)(1 + s tau2))
    LP   Vz/Iin = -alpha beta R2      / ((1 + s tau1)(1 + s tau2))
    w0 = 1/sqrt(tau1 tau2)    Q = sqrt(tau1 tau2)/(tau1 + tau2)

The poles are real, so Q stays below 0.5. tau1 is kept well below tau2, which keeps the Y swing small and
the common-gate input linear, and Q comes out between 0.32 and 0.43 over the codes and corners. The BP
output is inverted at f0.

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

Coverage, f0 at or below 1.45 MHz at code 0 and at or above 1.55 MHz at code 15, is what the
conditions below protect. Its worst corners are fast_cold at code 0 and slow_hot at code 15. There the
conditions bench (bench/conditions.sp, in `make datasheet` of 2026-12-24, commit 33018a6, extracted)
moves one condition at a time from the nominal one and finds f0 on a fine grid. Each range is given
twice: where the nominal f0 stays within the limit, and where it still does after the mismatch term of
the coverage rows (mean plus 3 sigma of 30 samples less nominal, 11.5 kHz at code 0, fast_cold, and
11.2 kHz at code 15, slow_hot) is taken off. Edges are interpolated between the bench's points.

| Condition | Nominal | Range, nominal f0 | Range with mismatch | Bound set by |
|---|---|---|---|---|
| Supply VDD | 3.3 V | 3.0 to 3.6 V | 3.0 to 3.6 V | every row at five corners |
| Temperature | 27 C | -40 to 85 C | -40 to 85 C | every row at five corners |
| IREF error, PTAT share | 0 | -3.8 to +4.5 % | -2.5 to +2.9 % | code 15, slow_hot (low); code 0, fast_cold (high) |
| AG offset from VDD/2 | 0 | at least -100 to +100 mV | at least -100 to +100 mV | f0 moves by 0.13 % or less over the swept range |
| AG source impedance | 10 Ohm | 0 to 98 Ohm | 0 to 67 Ohm | code 0, fast_cold |
| Z load capacitance to AG | 2 pF | 1.02 to at least 3 pF | 1.38 to at least 3 pF | code 15, slow_hot (low) |
| Z load resistance to AG | 20 kOhm | at least 10 to 100 kOhm | 11.1 to at least 100 kOhm | code 15, slow_hot (low) |
| VIN source | 50 Ohm | | | every row bench |
| IIN source | 1 MOhm | | | every row bench |

"At least" marks an end of the swept range at which coverage still held. The AG source impedance is
that of the source outside the pin, in series with the filter's own RAG. f0 rises with it, by about
0.2 % per 10 Ohm at code 0, fast_cold, and 0.7 % per 10 Ohm at code 15, slow_hot. At code 15,
slow_hot, a 0 Ohm source gives 1.5713 MHz, 10 kHz clear of the limit with mismatch taken off.

The AG source must also sink the current that leaves the pin. The tune bench of the same run reads
23.0 uA at code 15, fast_hot (19.1 uA at tt, 22.7 uA at slow_hot), and it grows with IREF, so the source
should sink 25 uA.

## Electrical characteristics

<!-- begin characteristics, written by doc/characteristics.tcl -->
Written by doc/characteristics.tcl from the CI run of 2026-12-24 (bash .ci/run on a clean clone of commit ee29408). Min and max are over the corners and samples of
each row, typ is the tt figure (none for a row of mismatch samples), and the view is the netlist that
was simulated.

| Row | Limit | Min | Typ | Max | Unit | Worst at | View | Status |
|---|---|---|---|---|---|---|---|---|
| BP f0 at code 0 | at most 1.45 | 1.033 | 1.2011 | 1.4187 | MHz | fast_cold | extracted | met |
| BP f0 at code 15 | at least 1.55 | 1.5824 | 1.851 | 2.2007 | MHz | slow_hot | extracted | met |
| largest f0 step between adjacent codes, as a share of the lower code's f0 | at most 5 | 4.2606 | 4.2895 | 4.2895 | % | tt | extracted | met |
| adjacent-code pairs whose f0 does not rise | at most 0 | 0 | 0 | 0 |  | tt | extracted | met |
| f0 at code 15 over f0 at code 0 | at least 1.4 | 1.5411 | 1.5411 | 1.5411 |  | tt | extracted | met (stretch) |
| sigma(f0)/f0 at code 8, mismatch run at typical | at most 0.02 | 0.0015484 |  | 0.0015484 |  | tt, sigma/mean of 30 samples | extracted | met |
| untrimmed Z DC offset from AG, mean plus and minus 3 sigma, at code 15 | at least -20, at most 20 | -2.2638 |  | 7.1718 | mV | tt, 3sigma of 30 samples | extracted | met |
| Z buffer loop phase margin with the Z load | at least 50 | 60.517 | 63.277 | 65.331 | deg | fast_cold | extracted | met |
| time from the end of a 10 us supply ramp until Z stays within 1 mV of its final value | at most 50 | 0.88638 | 1.0781 | 1.3124 | us | slow_hot | extracted | met |
| BP THD at f0 with 20 mVpp input, worst of codes 0, 8 and 15 | at most 3 | 1.3091 | 1.7031 | 2.4052 | % | fast_cold | extracted | met |
| LP THD at f0 with 2 uApp input, worst of codes 0, 8 and 15 | at most 2 | 0.94622 | 1.1639 | 1.5442 | % | fast_cold | extracted | met (stretch) |
| power drawn from the supply, AG and reference sources at code 15 | at most 500 | 410.58 | 410.58 | 410.58 | uW | tt | extracted | met |
| whole filter in a transient, code 8: BP output at f0 over the larger of those at f0/10 and 10 f0 | at least 6 | 10.227 | 10.501 | 10.775 | dB | slow_hot | extracted | met |
| whole filter in a transient, code 8: LP output at f0/10 over that at 10 f0 | at least 30 | 47.348 | 47.348 | 47.348 | dB | tt | extracted | met |
| largest difference between the Verilog-A model's BP f0 and the transistor f0 over the 16 codes | at most 3 | 1.2714 | 1.5987 | 1.8562 | % | slow_cold | model against extracted | met |
| largest step of the Verilog-A model's f0 between adjacent codes, as a share of the lower code's f0 | at most 5 | 4.2357 | 4.2357 | 4.2357 | % | tt | extracted | met |
| adjacent-code pairs whose model f0 does not rise | at most 0 | 0 | 0 | 0 |  | tt | extracted | met |
| BP f0 at code 0, mean plus 3 sigma of 30 mismatch samples at fast_cold | at most 1.45 | 1.4084 |  | 1.4268 | MHz | fast_cold, 3sigma of 30 samples | extracted | met |
| BP f0 at code 15, mean minus 3 sigma of 30 mismatch samples at slow_hot | at least 1.55 | 1.5746 |  | 1.5879 | MHz | slow_hot, 3sigma of 30 samples | extracted | met |
| VDD current with IREF off, averaged over the last 5 us of a 50 us off time | at most 1 | 0.078478 | 0.1078 | 0.14009 | uA | fast_hot | extracted | met |
| magnitude of the AG source current with IREF off, averaged as powerdown_vdd | at most 1 | 0.028983 | 0.042042 | 0.053264 | uA | fast_hot | extracted | met |
| magnitude of Z less AG with IREF off and Z loaded by 2 pF and 20 kOhm to AG | at most 50 | 0.21405 | 0.2881 | 0.3524 | mV | slow_hot | extracted | met |
| time from the start of IREF's return until Z stays within 1 mV of its operating level | at most 20 | 2.9406 | 3.1464 | 3.46 | us | slow_hot | extracted | met |

### f0 for every code

BP f0 in MHz from the tune bench of the same run, extracted.

| Code | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 0 | 1.2011 | 1.0451 | 1.3998 | 1.0330 | 1.4187 |
| 1 | 1.2526 | 1.0898 | 1.4597 | 1.0770 | 1.4795 |
| 2 | 1.3015 | 1.1320 | 1.5166 | 1.1187 | 1.5377 |
| 3 | 1.3502 | 1.1740 | 1.5741 | 1.1605 | 1.5960 |
| 4 | 1.3950 | 1.2128 | 1.6262 | 1.1985 | 1.6491 |
| 5 | 1.4366 | 1.2490 | 1.6745 | 1.2343 | 1.6979 |
| 6 | 1.4849 | 1.2899 | 1.7321 | 1.2750 | 1.7569 |
| 7 | 1.5273 | 1.3265 | 1.7817 | 1.3109 | 1.8075 |
| 8 | 1.5738 | 1.3660 | 1.8375 | 1.3497 | 1.8641 |
| 9 | 1.6114 | 1.3987 | 1.8806 | 1.3820 | 1.9081 |
| 10 | 1.6442 | 1.4271 | 1.9186 | 1.4101 | 1.9469 |
| 11 | 1.6845 | 1.4617 | 1.9658 | 1.4443 | 1.9950 |
| 12 | 1.7340 | 1.5025 | 2.0278 | 1.4846 | 2.0587 |
| 13 | 1.7670 | 1.5313 | 2.0651 | 1.5128 | 2.0968 |
| 14 | 1.8107 | 1.5677 | 2.1187 | 1.5486 | 2.1519 |
| 15 | 1.8510 | 1.6020 | 2.1662 | 1.5824 | 2.2007 |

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
less than 0.1 %. The plots show the BP (VIN to Z) and LP (IIN to Z) responses at tt and f0 against the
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
The noise bench was run again at tt on the core with the power-down detector drawn (`signoff sim
signoff/sylvect.toml noise --corner tt`, commit ccc6e07, extracted). It reads 30.9 / 30.4 / 30.1
nV/rtHz at f0 and 104 / 117 / 123 uV rms integrated at codes 0 / 8 / 15, the same as the table above to
within its rounding.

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
signoff/sylvect.toml power --corner tt,slow_cold,fast_hot,slow_hot,fast_cold` at commit ee29408,
extracted, in uW:

| Corner | Code 0 | Code 15 |
|---|---|---|
| tt | 338 | 411 |
| slow_cold | 238 | 290 |
| fast_hot | 441 | 536 |
| slow_hot | 365 | 443 |
| fast_cold | 289 | 351 |

The specification's limit of 500 uW applies at tt. The supply current scales with VDD and with the PTAT
reference, so fast_hot (3.6 V, 85 C) draws the most. The power-down detector's leak adds about 1.5 uW at
tt (409 uW at code 15 before it, commit 33018a6).

## Start-up and power-down

Every branch of the filter is a copy of IREF, so the receiver turns the filter off by turning IREF off.
No pin is added. A power-down detector in the core compares a copy of IREF with a fixed leak of 0.3 to
0.7 uA, which is all that it draws in operation. With IREF absent it ties the voltage buffer's
first-stage node to Z, so the PMOS follower sits at Vgs = 0 and Z is released to AG through its load,
and every other branch is off with its bias. The VDD and AG currents then fall to leakage.

The unit gate lines are fed from their diodes through long channels that keep the signal at f0 off the
units (Code changes, below). Those channels would take about 6 us a time constant to bring the lines back
after IREF returns or during a supply ramp, and at code 15 the error of the PMOS line shows at Z. The
detector therefore also shorts both channels while IREF is absent and until its timer (HOLD) has run out
after IREF returns, 12 to 17 us, which is longer than a 10 us supply ramp. Z reaches its operating level
within 1 mV about 3 us after IREF returns. While HOLD is asserted the gate lines sit on their diodes,
which lowers f0 at code 15 by up to 2 % (design notes, coverage under mismatch), so f0 is at its value
once HOLD falls. At tt the release moves Z by less than 0.3 mV (startup plot below).

The power-down bench (bench/power_down.sp) turns IREF off over 1 us, holds it off for 50 us and turns it
back on over 1 us, at codes 0 and 15, with the usual AG source and Z load. The off-state figures are
averages over the last 5 us of the off time, and wake-up runs from the start of IREF's return until Z
stays within 1 mV of its level from the operating point with IREF on. The start-up bench
(bench/startup.sp) ramps the supply and AG from 0 V in 10 us, with IREF following the supply as a real
source would, and start-up runs from the end of the ramp until Z stays within 1 mV of its level at full
supply. The project holds the off-state currents to 1 uA each, Z - AG to 50 mV and wake-up to 20 us,
each the worse of codes 0 and 15, and the specification's start-up row (at most 50 us) at codes 0 and 15.
Min, typ and max of these rows are in the electrical characteristics above, and every corner below.

<!-- begin power-down, written by doc/characteristics.tcl -->
Written by doc/characteristics.tcl from the CI run of 2026-12-24 (bash .ci/run on a clean clone of commit ee29408), extracted. Each cell gives code 0 / code 15.

| Corner | VDD current off (uA) | AG current off (uA) | Z - AG off (mV) | Wake-up to 1 mV (us) | HOLD falls (us) | Start-up to 1 mV (us) |
|---|---|---|---|---|---|---|
| tt | 0.075 / 0.108 | 0.027 / 0.042 | +0.29 / +0.29 | 2.82 / 3.15 | 13.8 / 13.8 | 1.05 / 1.08 |
| slow_cold | 0.055 / 0.078 | 0.018 / 0.029 | +0.21 / +0.21 | 2.93 / 3.39 | 16.5 / 16.5 | 1.28 / 1.29 |
| fast_hot | 0.097 / 0.140 | 0.033 / 0.053 | +0.31 / +0.31 | 2.74 / 2.98 | 12.0 / 12.0 | 0.86 / 0.90 |
| slow_hot | 0.093 / 0.134 | 0.032 / 0.051 | +0.35 / +0.35 | 3.06 / 3.46 | 12.3 / 12.3 | 1.30 / 1.31 |
| fast_cold | 0.057 / 0.082 | 0.021 / 0.033 | +0.22 / +0.22 | 2.65 / 2.94 | 15.9 / 15.9 | 0.84 / 0.89 |

<!-- end power-down -->

The current into the code pins with IREF off is 3 pA or less at every corner (pins_off figures of the
power-down bench in the same CI run). The plot is the startup_wave bench at tt
and code 15 (`signoff sim signoff/sylvect.toml startup_wave --corner tt`, commit ccc6e07, extracted),
which settles 1.1 us after the end of the ramp.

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
model.

In the CI run of 2026-12-24 (bash .ci/run on a clean clone of commit ee29408), the specification's model
row (model_f0, the largest |model - transistor| / transistor f0 over the 16 codes, at most 3 %) reads
1.60 % at tt and 1.27 to 1.86 % over the five corners, largest at slow_cold, and the worst code is 12 at
every corner. The model's BP phase at f0 lags the transistors' by 2.0 to 2.5 degrees at codes 0 and 15.
The model's own tuning is held at tt as well: its largest step between adjacent codes reads 4.24 %
(model_tuning_step, at most 5 %) and its f0 rises at every code (model_tuning_monotonic). With one unit
too many in the Y sink's MSB group, the model fitted to that core reads a step of 5.71 % at tt in the
same run's fault check, so a fault of the DAC shows in the model. The rows bp_phase_code*, f0_error_pct, model_step_max_pct and
model_reversals of the table below are those figures.

The parameters at each corner:

<!-- begin model parameters, written by doc/characteristics.tcl -->
Written by doc/characteristics.tcl from the CI run of 2026-12-24 (bash .ci/run on a clean clone of commit ee29408), fitted by its model bench (bench/model.tcl) at each
corner.

| Parameter | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| ry_code0_kohm | 3.3094 | 3.3277 | 3.2931 | 3.3323 | 3.2781 |
| fy_code0_mhz | 17.636 | 17.289 | 17.841 | 17.497 | 17.541 |
| cy_code0_pf | 2.5079 | 2.5501 | 2.4817 | 2.5384 | 2.5077 |
| ib_code0_ua | 8.3338 | 6.4871 | 9.9737 | 9.9097 | 6.5297 |
| ry_code1_kohm | 3.044 | 3.0617 | 3.029 | 3.0655 | 3.0153 |
| fy_code1_mhz | 18.12 | 17.754 | 18.34 | 17.966 | 18.031 |
| cy_code1_pf | 2.6334 | 2.6778 | 2.6057 | 2.6648 | 2.6333 |
| ib_code1_ua | 9.0974 | 7.0821 | 10.886 | 10.82 | 7.1258 |
| ry_code2_kohm | 2.8193 | 2.8365 | 2.8052 | 2.8396 | 2.7927 |
| fy_code2_mhz | 18.797 | 18.411 | 19.036 | 18.63 | 18.712 |
| cy_code2_pf | 2.7511 | 2.7967 | 2.7218 | 2.7825 | 2.7508 |
| ib_code2_ua | 9.8614 | 7.6785 | 11.799 | 11.731 | 7.7227 |
| ry_code3_kohm | 2.6264 | 2.6432 | 2.6131 | 2.6456 | 2.6016 |
| fy_code3_mhz | 19.174 | 18.771 | 19.425 | 18.989 | 19.099 |
| cy_code3_pf | 2.8369 | 2.8847 | 2.8064 | 2.8706 | 2.8361 |
| ib_code3_ua | 10.625 | 8.2755 | 12.711 | 12.641 | 8.3199 |
| ry_code4_kohm | 2.4599 | 2.4764 | 2.4472 | 2.4782 | 2.4366 |
| fy_code4_mhz | 19.771 | 19.352 | 20.039 | 19.574 | 19.7 |
| cy_code4_pf | 2.9146 | 2.9638 | 2.8826 | 2.9495 | 2.9137 |
| ib_code4_ua | 11.388 | 8.8728 | 13.622 | 13.551 | 8.917 |
| ry_code5_kohm | 2.3133 | 2.3295 | 2.3012 | 2.3307 | 2.2914 |
| fy_code5_mhz | 20.224 | 19.792 | 20.507 | 20.01 | 20.167 |
| cy_code5_pf | 3.0247 | 3.075 | 2.9912 | 3.0606 | 3.023 |
| ib_code5_ua | 12.15 | 9.4697 | 14.531 | 14.459 | 9.5134 |
| ry_code6_kohm | 2.1837 | 2.1997 | 2.1722 | 2.2005 | 2.1631 |
| fy_code6_mhz | 20.378 | 19.933 | 20.667 | 20.153 | 20.326 |
| cy_code6_pf | 3.0664 | 3.1195 | 3.0317 | 3.1056 | 3.0645 |
| ib_code6_ua | 12.911 | 10.066 | 15.437 | 15.365 | 10.109 |
| ry_code7_kohm | 2.0684 | 2.0842 | 2.0573 | 2.0845 | 2.0489 |
| fy_code7_mhz | 20.616 | 20.16 | 20.913 | 20.377 | 20.574 |
| cy_code7_pf | 3.1529 | 3.2077 | 3.1171 | 3.1941 | 3.1504 |
| ib_code7_ua | 13.668 | 10.661 | 16.34 | 16.269 | 10.702 |
| ry_code8_kohm | 1.9648 | 1.9804 | 1.9542 | 1.9804 | 1.9463 |
| fy_code8_mhz | 20.529 | 20.069 | 20.823 | 20.305 | 20.458 |
| cy_code8_pf | 3.2024 | 3.2596 | 3.1661 | 3.2422 | 3.2057 |
| ib_code8_ua | 14.424 | 11.254 | 17.24 | 17.169 | 11.294 |
| ry_code9_kohm | 1.8717 | 1.8871 | 1.8614 | 1.8868 | 1.8541 |
| fy_code9_mhz | 20.3 | 19.846 | 20.594 | 20.051 | 20.262 |
| cy_code9_pf | 3.3641 | 3.4229 | 3.3263 | 3.4076 | 3.3647 |
| ib_code9_ua | 15.176 | 11.846 | 18.135 | 18.066 | 11.884 |
| ry_code10_kohm | 1.7873 | 1.8026 | 1.7774 | 1.8019 | 1.7705 |
| fy_code10_mhz | 21.224 | 20.745 | 21.546 | 20.962 | 21.19 |
| cy_code10_pf | 3.4262 | 3.4845 | 3.3867 | 3.4687 | 3.4262 |
| ib_code10_ua | 15.925 | 12.435 | 19.026 | 18.959 | 12.471 |
| ry_code11_kohm | 1.7104 | 1.7256 | 1.7008 | 1.7246 | 1.6944 |
| fy_code11_mhz | 20.721 | 20.254 | 21.033 | 20.44 | 20.716 |
| cy_code11_pf | 3.5735 | 3.6336 | 3.5332 | 3.6207 | 3.5709 |
| ib_code11_ua | 16.67 | 13.021 | 19.912 | 19.847 | 13.055 |
| ry_code12_kohm | 1.6409 | 1.656 | 1.6315 | 1.6547 | 1.6256 |
| fy_code12_mhz | 21.064 | 20.582 | 21.38 | 20.801 | 21.024 |
| cy_code12_pf | 3.5732 | 3.6348 | 3.5333 | 3.6189 | 3.5755 |
| ib_code12_ua | 17.41 | 13.605 | 20.792 | 20.73 | 13.636 |
| ry_code13_kohm | 1.5763 | 1.5913 | 1.5672 | 1.5897 | 1.5616 |
| fy_code13_mhz | 20.777 | 20.303 | 21.091 | 20.49 | 20.772 |
| cy_code13_pf | 3.7338 | 3.7965 | 3.6925 | 3.7837 | 3.7326 |
| ib_code13_ua | 18.146 | 14.184 | 21.667 | 21.607 | 14.213 |
| ry_code14_kohm | 1.5167 | 1.5316 | 1.5078 | 1.5298 | 1.5027 |
| fy_code14_mhz | 20.916 | 20.433 | 21.23 | 20.639 | 20.895 |
| cy_code14_pf | 3.7711 | 3.8356 | 3.7297 | 3.8208 | 3.7734 |
| ib_code14_ua | 18.876 | 14.761 | 22.535 | 22.478 | 14.787 |
| ry_code15_kohm | 1.4616 | 1.4764 | 1.4529 | 1.4743 | 1.4481 |
| fy_code15_mhz | 20.304 | 19.837 | 20.605 | 20.019 | 20.304 |
| cy_code15_pf | 3.9365 | 4.0025 | 3.8948 | 3.9899 | 3.9373 |
| ib_code15_ua | 19.602 | 15.333 | 23.396 | 23.343 | 15.356 |
| beta | 1.0074 | 1.0054 | 1.0094 | 1.0046 | 1.0114 |
| fbeta_mhz | 11.244 | 10.964 | 11.409 | 10.985 | 11.342 |
| rx_mohm | 20.771 | 23.105 | 19.308 | 19.545 | 17.192 |
| cx_pf | 0.61996 | 0.62148 | 0.61843 | 0.62143 | 0.61937 |
| alpha | 0.99912 | 0.99885 | 0.99928 | 0.99861 | 0.99942 |
| falpha_mhz | 14.046 | 13.361 | 14.538 | 13.091 | 14.836 |
| qalpha | 0.81654 | 0.77843 | 0.86397 | 0.77079 | 0.87694 |
| rz_ohm | 20.402 | 21.944 | 19.434 | 22.11 | 19.209 |
| riref_kohm | 90.963 | 122.55 | 72.452 | 81.79 | 108.75 |
| bp_phase_code0_transistor_deg | -190.89 | -190.04 | -192.12 | -190.03 | -192.17 |
| bp_phase_code0_model_deg | -193.01 | -192.05 | -194.41 | -192.06 | -194.43 |
| bp_phase_code15_transistor_deg | -197.64 | -196.09 | -199.82 | -196.06 | -199.94 |
| bp_phase_code15_model_deg | -199.97 | -198.32 | -202.34 | -198.36 | -202.38 |
| worst_code | 12 | 12 | 12 | 12 | 12 |
| f0_error_pct | 1.5987 | 1.8562 | 1.2714 | 1.7796 | 1.3717 |
| model_step_max_pct | 4.2357 | 4.2013 | 4.2523 | 4.2224 | 4.2725 |
| model_reversals | 0 | 0 | 0 | 0 | 0 |

<!-- end model parameters -->

## Layout

![sylvect_core](layout.png)

The core is 70,337 um2, drawn by layout/sylvect_core.py (KLayout, Python) from the kit's nmosHV,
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

The committed plots were drawn by `gnuplot doc/plots/datasheet.gp`. The responses, f0 and start-up plots
come from the responses bench at tt, the tune bench at the five corners and the startup_wave bench at tt,
run into build/datasheet on 2026-12-24 at commit ccc6e07, with the power-down detector drawn. The THD
plot comes from `make sweeps` of 2026-12-24 at commit 33018a6.

| Plot | Made by |
|---|---|
| img/bp_lp_response.png, img/f0_code.png, img/startup.png | `make datasheet` (responses, tune and startup_wave benches, then `gnuplot doc/plots/datasheet.gp`) |
| img/thd_sweep.png | `make sweeps`, then `make datasheet` |
| layout.png | `make layout-png` |
