# Sylvect datasheet

Sylvect is a second-order low-pass and band-pass channel filter for a low-IF receiver on IHP SG13G2. One
second-generation voltage conveyor (VCII-) with C1, C2 and R2 makes the filter. The input resistance ry
of a common-gate stage at the Y port takes the place of a resistor, and a 4-bit control-current DAC sets
ry, so the code tunes the BP peak f0 from about 1.20 MHz (code 0) to 1.85 MHz (code 15) at tt. Over the
five corners every f0 from 1.45 to 1.55 MHz lies between the ends of the tuning range, so the radio's
tuning loop can always find a code for its channel. A voltage at VIN gives the BP output and a current at
IIN the LP output, both at the low-impedance Z port. The IP runs from one 3.0 to 3.6 V supply on sg13_hv
devices, with the analog ground AG and a PTAT reference current IREF from outside.

Every figure below names the run that made it and the view that was simulated: extracted, schematic,
or model. Extracted is the drawn macro sylvect extracted by `signoff extract` (transistors with their
layout junctions, the kit's cap_cmim and rppd as drawn, and the wiring capacitance of core and macro),
except in the loop and model benches, which open ZSENSE or drive the core's ports and so run the
extracted core with the kit's C1, C2, R2 and RAG from the schematic. The linearity sweeps were run
before the macro was drawn and say so where they are given.

## Function

With tau1 = (C1 + Cy) ry, tau2 = (C2 + Cx) R2, beta the Y-to-X current gain (Ix = -beta Iy) and alpha the
X-to-Z voltage gain:

    BP   Vz/Vin = -alpha beta s C1 R2 / ((1 + s tau1)(1 + s tau2))
    LP   Vz/Iin = -alpha beta R2      / ((1 + s tau1)(1 + s tau2))
    w0 = 1/sqrt(tau1 tau2)    Q = sqrt(tau1 tau2)/(tau1 + tau2)

The poles are real, so Q stays below 0.5. tau1 is kept well below tau2, which keeps the Y swing small and
the common-gate input linear, and Q comes out between 0.32 and 0.43 over the codes and corners. The BP
output is inverted at f0. f0 is the peak of Z's response read against ground, which in AC is the AG
source ahead of its impedance.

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

C1 (19.3 pF, cap_cmim), C2 (27 pF, cap_cmim), R2 (10 kOhm, rppd) and RAG (about 40 Ohm, rppd) are drawn
from the kit's PCells around the core sylvect_core in the macro sylvect (Layout and pins, below). The
core holds the bias mirrors, the DAC of unit mirrors, the current buffer (M1, M2 and the node-2 mirror
to X), the closed-loop voltage buffer (PMOS pair, NMOS mirror load, PMOS follower, compensation
capacitor) and the power-down detector.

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

Each pin's side, layer and position on the macro are under Layout and pins.

## Layout and pins

![The macro sylvect](macro.png)

The macro sylvect is 347.52 by 360.11 um (125,150 um2), with its origin at the lower left corner; the
core sylvect_core (70,337 um2) fills its right part. C2 (upper) and C1 (lower) lie on the core's left,
where its ports are, with R2 upright in the channel between them and the core and RAG on its side
between the two capacitors. `make lef` writes its LEF abstract (CLASS BLOCK), with every routing layer
from Metal1 to TopMetal2 obstructed over the whole macro except at the pins: no wire of the receiver may
cross it, since a wire over C1, C2, Y or X moves f0. Positions are the centre of each pin's shape in the
LEF.

| Pin | Side | Layer, width | Position (um) |
|---|---|---|---|
| D3, D2, D1, D0 | top | Metal3, 0.26 um | x 170.04, 170.52, 171.00, 171.48 |
| Z | top | Metal3, 0.26 um | x 156.60 |
| VDD | top | Metal3, 1.1 um | x 173.40 |
| VSS | top | Metal3, 1.1 um | x 174.84 |
| IREF | bottom | Metal3, 0.26 um | x 165.24 |
| AG | left | Metal3, 20 um | y 176.40 |
| IIN | left | TopMetal1, 3 um | y 109.00 |
| VIN | left | Metal5, 10 um | y 64.00 |

VIN's pin in the LEF spans C1's bottom plate at the wire's height (138.2 by 10 um), since Magic writes
the metal under the label. VDD and VSS carry at most about 150 uA (fast_hot, code 15), 0.58 mA/um on
the core's 0.26 um Metal3 trunks, against the kit's 2 mA/um for Metal3 (average DC, sg13g2_tech.lef).

Capacitance on the sensitive nets, counted to ground and to every other net, from the parasitics bench
(`signoff sim signoff/sylvect.toml parasitics --corner tt`, 2026-12-24, layout of commit 81d7c31), on
the extracted core and on the extracted macro. The kit's cap_cmim and rppd are devices in both
netlists and are not counted.

| Net | Extracted core | Extracted macro | Added by the macro's wiring |
|---|---|---|---|
| Y (IIN) | 463.5 fF | 506.0 fF | 42.4 fF |
| X | 571.6 fF | 618.0 fF | 46.4 fF |
| N2 | 173.2 fF | 173.7 fF | 0.5 fF |
| Z | 105.7 fF | 124.1 fF | 18.4 fF |
| VIN | (not in the core) | 131.6 fF | |
| AGI | (not in the core) | 327.8 fF | |

The project holds what the macro adds at Y and at X to 100 fF each (own rows macro_wiring_y and
macro_wiring_x, in every CI run). Z's share includes the ZSENSE tie and the wire to the top edge. The
AG return is a star at RAG's inner pad (AGI): the core's AG trunk, R2 and C2 each return on a wire of
their own, so no wire resistance lies in both M1's source and the C2 and R2 return. The capacitance
that a user may add on IIN and on Z is in the operating conditions below.

## Operating conditions

Coverage, f0 at or below 1.45 MHz at code 0 and at or above 1.55 MHz at code 15, is what the
conditions below protect. Its worst corners are fast_cold at code 0 and slow_hot at code 15. There the
conditions bench (bench/conditions.sp, in `make datasheet` of 2026-12-24 22:33 UTC, commit 81d7c31,
extracted) moves one condition at a time from the nominal one and finds f0 on a fine grid. Each range
is given twice: where the nominal f0 stays within the limit, and where it still does after the mismatch
term of the coverage rows (mean plus 3 sigma of 30 samples less the tune bench's nominal f0, in the CI
run of commit bc685af: 10.4 kHz at code 0, fast_cold, and 9.4 kHz at code 15, slow_hot) is taken off.
Edges are interpolated between the bench's points.

| Condition | Nominal | Range, nominal f0 | Range with mismatch | Bound set by |
|---|---|---|---|---|
| Supply VDD | 3.3 V | 3.0 to 3.6 V | 3.0 to 3.6 V | every row at five corners |
| Temperature | 27 C | -40 to 85 C | -40 to 85 C | every row at five corners |
| IREF error, PTAT share | 0 | -3.8 to +4.7 % | -2.7 to +3.2 % | code 15, slow_hot (low); code 0, fast_cold (high) |
| AG offset from VDD/2 | 0 | at least -100 to +100 mV | at least -100 to +100 mV | f0 moves by 0.07 % or less over the swept range |
| AG source impedance | 10 Ohm | 0 to 101 Ohm | 0 to 74 Ohm | code 0, fast_cold |
| Z load capacitance to AG | 2 pF | 1.02 to at least 3 pF | 1.32 to at least 3 pF | code 15, slow_hot (low) |
| Z load resistance to AG | 20 kOhm | at least 10 to 100 kOhm | 10.5 to at least 100 kOhm | code 15, slow_hot (low) |
| Capacitance on IIN to AG, beyond the macro's own | 0 | 0 to 950 fF | 0 to 670 fF | code 15, slow_hot |
| VIN source | 50 Ohm | | | every row bench |
| IIN source | 1 MOhm | | | every row bench |

"At least" marks an end of the swept range at which coverage still held. The AG source impedance is
that of the source outside the pin, in series with the filter's own RAG. Both AG source impedance
ranges, and the slopes below, read Z against the AG source ahead of its impedance, with VIN's source
returned to VSS. Read against the AG pin, where the Z load returns, f0 rises faster with the impedance,
and coverage at code 0, fast_cold, fails at 101 Ohm (AC hand runs on the extracted macro, outside the
committed benches). f0 rises with the impedance, by about
0.24 % per 10 Ohm at code 0, fast_cold, and 0.70 % per 10 Ohm at code 15, slow_hot. At code 15,
slow_hot, a 0 Ohm source gives 1.5712 MHz, 11.8 kHz clear of the limit with mismatch taken off.

IIN is the Y node, so whatever the LP source, its wiring or a receiver's route hangs on it adds to C1
and lowers f0, by 0.22 % per 100 fF at code 15, slow_hot (0.28 % at code 0, fast_cold, where it helps
coverage). The macro's own wiring (Layout and pins) is already in the figures above; the 670 fF are what
a user may add with coverage kept. Z's load capacitance raises f0 through the buffer's response and
may lie between 1.32 pF and at least 3 pF.

The AG source must also sink the current that leaves the pin. The tune bench of the same `make
datasheet` reads 23.0 uA at code 15, fast_hot (19.1 uA at tt, 22.7 uA at slow_hot), and it grows with
IREF, so the source should sink 25 uA.

## Electrical characteristics

<!-- begin characteristics, written by doc/characteristics.tcl -->
Written by doc/characteristics.tcl from the CI run of 2026-12-25 (bash .ci/run on a clean clone of commit b69ae4a). Min and max are over the corners and samples of
each row, typ is the tt figure (none for a row of mismatch samples), and the view is the netlist that
was simulated.

| Row | Limit | Min | Typ | Max | Unit | Worst at | View | Status |
|---|---|---|---|---|---|---|---|---|
| BP f0 at code 0 | at most 1.45 | 1.0323 | 1.2001 | 1.4173 | MHz | fast_cold | extracted | met |
| BP f0 at code 15 | at least 1.55 | 1.5824 | 1.8508 | 2.2003 | MHz | slow_hot | extracted | met |
| largest f0 step between adjacent codes, as a share of the lower code's f0 | at most 5 | 4.2625 | 4.2921 | 4.2921 | % | tt | extracted | met |
| adjacent-code pairs whose f0 does not rise | at most 0 | 0 | 0 | 0 |  | tt | extracted | met |
| f0 at code 15 over f0 at code 0 | at least 1.4 | 1.5422 | 1.5422 | 1.5422 |  | tt | extracted | met (stretch) |
| sigma(f0)/f0 at code 8, mismatch run at typical | at most 0.02 | 0.002042 |  | 0.002042 |  | tt, sigma/mean of 30 samples | extracted | met |
| untrimmed Z DC offset from AG, mean plus and minus 3 sigma, at code 15 | at least -20, at most 20 | -2.4345 |  | 6.7856 | mV | tt, 3sigma of 30 samples | extracted | met |
| Z buffer loop phase margin with the Z load | at least 50 | 60.517 | 63.276 | 65.331 | deg | fast_cold | extracted | met |
| time from the end of a 10 us supply ramp until Z stays within 1 mV of its final value | at most 50 | 0.88768 | 1.0802 | 1.3143 | us | slow_hot | extracted | met |
| BP THD at f0 with 20 mVpp input, worst of codes 0, 8 and 15 | at most 3 | 1.307 | 1.7003 | 2.4012 | % | fast_cold | extracted | met |
| LP THD at f0 with 2 uApp input, worst of codes 0, 8 and 15 | at most 2 | 0.94612 | 1.1638 | 1.5442 | % | fast_cold | extracted | met (stretch) |
| power drawn from the supply, AG and reference sources at code 15 | at most 500 | 410.58 | 410.58 | 410.58 | uW | tt | extracted | met |
| whole filter in a transient, code 8: BP output at f0 over the larger of those at f0/10 and 10 f0 | at least 6 | 10.22 | 10.494 | 10.768 | dB | slow_hot | extracted | met |
| whole filter in a transient, code 8: LP output at f0/10 over that at 10 f0 | at least 30 | 47.367 | 47.367 | 47.367 | dB | tt | extracted | met |
| largest difference between the Verilog-A model's BP f0 and the transistor f0 over the 16 codes | at most 3 | 1.2604 | 1.588 | 1.8519 | % | slow_cold | model against extracted | met |
| largest step of the Verilog-A model's f0 between adjacent codes, as a share of the lower code's f0 | at most 5 | 4.237 | 4.237 | 4.237 | % | tt | extracted | met |
| adjacent-code pairs whose model f0 does not rise | at most 0 | 0 | 0 | 0 |  | tt | extracted | met |
| VDD current with IREF off, averaged over the last 5 us of a 50 us off time | at most 1 | 0.078492 | 0.10782 | 0.14016 | uA | fast_hot | extracted | met |
| magnitude of the AG source current with IREF off, averaged as powerdown_vdd | at most 1 | 0.028989 | 0.042051 | 0.053291 | uA | fast_hot | extracted | met |
| magnitude of Z less AG with IREF off and Z loaded by 2 pF and 20 kOhm to AG | at most 50 | 0.21411 | 0.28818 | 0.35249 | mV | slow_hot | extracted | met |
| time from the start of IREF's return until Z stays within 1 mV of its operating level | at most 20 | 2.9436 | 3.1487 | 3.4619 | us | slow_hot | extracted | met |
| time from the start of IREF's return, after IREF off from the operating point, until a 20 mVpp tone at f0 reads at Z within 1 % in amplitude and 0.5 degrees in phase of its response 30 us on, worse of codes 0 and 15 | at most 20 | 5.75 | 15.25 | 17.5 | us | slow_cold | extracted | met |
| as wakeup_response, from the end of a 10 us supply ramp; the bench reads 25 us, and a response still out then reads as 100 us | at most 50 | 3.5 | 5.75 | 9.25 | us | slow_cold | extracted | met |
| VDD current of the loop alone, idle after reset with EN high and CLK running | at most 0.1 | 0.0083953 | 0.0083953 | 0.0083953 | uA | tt | loop schematic | met |
| magnitude of the loop's current into IIN with DVDD absent and VDD, EN and CLK present | at most 10 | 1.6503 | 1.6503 | 1.6503 | pA | tt | loop schematic | met |
| magnitude of the loop's current into IIN 5 us after CLK stops mid-search | at most 10 | 1.6503 | 1.6503 | 1.6503 | pA | tt | loop schematic | met |
| change of the code at the macro's pins after CLK stops mid-search | at most 0 | 0 | 0 | 0 |  | tt | loop schematic | met |
| VDD above which READY reads good with IREF present and ACTIVE high, from a DC sweep of the READY block alone | at most 3 | 2.0975 | 2.4525 | 2.7875 | V | slow_cold | loop schematic | met |
| f2 fundamental of the stimulus into 3 kOhm over its f1 fundamental, less 2, worse of codes 0 and 15 | at most 0.04 | 0.0069679 |  | 0.007698 | % | tt dvdd=1.08 | loop schematic | met |
| integrator output after equal tones at f1 and f2, as a share of the f1 window's, worse of +-20 mV DC at Z | at most 0.1 | 0.078851 | 0.078851 | 0.078851 | % | tt | loop schematic | met |
| 3 sigma of the last decision in f0, from Z's noise density (.noise) at both tones and the product's windows, worst of codes 0, 8 and 15 | at most 0.3 | 0.29042 | 0.29042 | 0.29042 | % | tt | extracted | met |
| failed cases of the logic's testbench: every target across the range and beyond, CAL with READY low, READY falling, CLK stopping, RSTN, unknown outputs | at most 0 | 0 | 0 | 0 |  | tt | RTL | met |
| worst \|f0(locked code)/target - 1\| over targets within the tuning range, with the comparator model's decision noise | at most 3 | 2.2859 | 2.2859 | 2.2859 | % | tt | RTL | met |
| as wakeup_response at code 15, with IREF returning over 50 us, read from the end of its ramp | at most 30 | 5 | 12.5 | 21.5 | us | slow_hot | extracted | met |
| BP f0 at code 0, mean plus 3 sigma of 30 mismatch samples at fast_cold | at most 1.45 | 1.4055 |  | 1.4277 | MHz | fast_cold, 3sigma of 30 samples | extracted | met |
| BP f0 at code 15, mean minus 3 sigma of 30 mismatch samples at slow_hot | at least 1.55 | 1.573 |  | 1.5899 | MHz | slow_hot, 3sigma of 30 samples | extracted | met |
| capacitance at Y in the extracted macro less that in the extracted core | at most 100 | 42.433 | 42.433 | 42.433 | fF | tt | extracted | met |
| capacitance at X in the extracted macro less that in the extracted core | at most 100 | 46.366 | 46.366 | 46.366 | fF | tt | extracted | met |

### f0 for every code

BP f0 in MHz from the tune bench of the same run, extracted.

| Code | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 0 | 1.2001 | 1.0444 | 1.3984 | 1.0323 | 1.4173 |
| 1 | 1.2516 | 1.0891 | 1.4583 | 1.0763 | 1.4781 |
| 2 | 1.3005 | 1.1313 | 1.5152 | 1.1180 | 1.5363 |
| 3 | 1.3492 | 1.1733 | 1.5728 | 1.1598 | 1.5946 |
| 4 | 1.3941 | 1.2121 | 1.6248 | 1.1979 | 1.6477 |
| 5 | 1.4357 | 1.2483 | 1.6732 | 1.2337 | 1.6966 |
| 6 | 1.4840 | 1.2893 | 1.7309 | 1.2744 | 1.7556 |
| 7 | 1.5265 | 1.3259 | 1.7805 | 1.3104 | 1.8063 |
| 8 | 1.5731 | 1.3655 | 1.8364 | 1.3492 | 1.8629 |
| 9 | 1.6107 | 1.3982 | 1.8796 | 1.3816 | 1.9070 |
| 10 | 1.6435 | 1.4267 | 1.9176 | 1.4097 | 1.9459 |
| 11 | 1.6839 | 1.4613 | 1.9650 | 1.4439 | 1.9941 |
| 12 | 1.7335 | 1.5022 | 2.0271 | 1.4843 | 2.0579 |
| 13 | 1.7666 | 1.5311 | 2.0645 | 1.5127 | 2.0961 |
| 14 | 1.8104 | 1.5676 | 2.1183 | 1.5485 | 2.1514 |
| 15 | 1.8508 | 1.6019 | 2.1659 | 1.5824 | 2.2003 |

<!-- end characteristics -->

## Response

Q and the BP peak gain (VIN to Z, at f0) come from the -3 dB points of the BP response. Responses bench
(bench/responses.sp) in `make datasheet` of 2026-12-24 22:33 UTC (commit 81d7c31), extracted:

| Corner | f0, codes 0 / 8 / 15 (MHz) | Q, codes 0 / 8 / 15 | Peak gain, codes 0 / 8 / 15 (dB) |
|---|---|---|---|
| tt | 1.1999 / 1.5725 / 1.8502 | 0.409 / 0.355 / 0.333 | -4.80 / -4.09 / -3.84 |
| slow_cold | 1.0442 / 1.3650 / 1.6014 | 0.397 / 0.342 / 0.319 | -4.68 / -4.03 / -3.79 |
| fast_hot | 1.3979 / 1.8358 / 2.1652 | 0.423 / 0.370 / 0.350 | -4.94 / -4.18 / -3.89 |
| slow_hot | 1.0319 / 1.3490 / 1.5821 | 0.395 / 0.340 / 0.317 | -4.66 / -4.02 / -3.79 |
| fast_cold | 1.4169 / 1.8625 / 2.1997 | 0.426 / 0.373 / 0.352 | -4.94 / -4.17 / -3.88 |

The responses bench finds f0 on a finer grid than the tune bench, so its f0 differs from the tune rows by
less than 0.1 %. The plots show the BP (VIN to Z) and LP (IIN to Z) responses at tt and f0 against the
code at the five corners.

![BP and LP responses](img/bp_lp_response.png)

![f0 against code](img/f0_code.png)

## Noise and dynamic range

Output noise at Z from .noise on the whole filter, with VIN at rest behind its 50 Ohm source: the
spectral density at f0 and the noise integrated from f0/10 to 10 f0. Noise bench (bench/noise.sp) in
`make datasheet` of 2026-12-24 22:33 UTC (commit 81d7c31), extracted:

| Corner | Density at f0, codes 0 / 8 / 15 (nV/rtHz) | Integrated, codes 0 / 8 / 15 (uV rms) | BP gain at f0, codes 0 / 8 / 15 |
|---|---|---|---|
| tt | 30.9 / 30.4 / 30.1 | 104 / 117 / 123 | 0.576 / 0.624 / 0.643 |
| slow_cold | 27.2 / 26.7 / 26.5 | 85 / 95 / 101 | 0.584 / 0.629 / 0.646 |
| fast_hot | 33.8 / 33.3 / 33.1 | 126 / 140 / 146 | 0.566 / 0.618 / 0.639 |
| slow_hot | 34.8 / 34.2 / 33.9 | 108 / 121 / 128 | 0.585 / 0.630 / 0.646 |
| fast_cold | 26.4 / 26.0 / 25.8 | 99 / 111 / 116 | 0.566 / 0.619 / 0.640 |

Dynamic range is the output at the input that gives 3 % BP THD on the model (Linearity, below) over the
integrated output noise above, both in rms at Z:

| Corner | Code 0 | Code 8 | Code 15 |
|---|---|---|---|
| tt | 37.0 dB (36.4 mVpp in) | 40.0 dB (53.1 mVpp in) | 41.4 dB (63.8 mVpp in) |
| slow_cold | 37.4 dB (30.6 mVpp in) | 40.4 dB (45.1 mVpp in) | 41.9 dB (54.9 mVpp in) |
| fast_hot | 36.1 dB (40.1 mVpp in) | 39.1 dB (57.6 mVpp in) | 40.5 dB (68.1 mVpp in) |
| slow_hot | 39.2 dB (47.5 mVpp in) | 42.3 dB (70.2 mVpp in) | 43.7 dB (85.2 mVpp in) |
| fast_cold | 34.3 dB (25.8 mVpp in) | 37.2 dB (36.8 mVpp in) | 38.6 dB (43.6 mVpp in) |

The noise is integrated from f0/10 to 10 f0, wider than a receiver's channel, which sees less of it.
The 3 % inputs come from the model sweeps of `make sweeps` (Linearity, below), fitted to the extracted
core before the macro was drawn.

## Supply rejection

PSRR is the gain from VIN to Z over the gain from VDD to Z, both at the same frequency, with the code
pins following VDD as they would from logic on the same supply. PSRR bench (bench/psrr.sp) in `make
datasheet` of 2026-12-24 22:33 UTC (commit 81d7c31), extracted, in dB:

| Corner | 100 kHz, code 0 | 100 kHz, code 8 | 100 kHz, code 15 | f0, code 0 | f0, code 8 | f0, code 15 |
|---|---|---|---|---|---|---|
| tt | 27.9 | 26.1 | 20.0 | 26.2 | 26.2 | 26.1 |
| slow_cold | 28.4 | 26.3 | 20.3 | 26.9 | 26.9 | 26.6 |
| fast_hot | 27.3 | 26.0 | 19.7 | 25.4 | 25.4 | 25.3 |
| slow_hot | 28.5 | 26.8 | 20.7 | 27.0 | 27.0 | 26.7 |
| fast_cold | 27.1 | 25.4 | 19.3 | 25.2 | 25.3 | 25.2 |
supply gain at f0 range -31.697 -29.115 100k code15 -39.718 -37.226

At f0 the supply reaches Z at -31.7 to -29.1 dB, so 10 mV of ripple near f0 gives about 0.3 mV at Z. At
100 kHz, code 15, the BP gain is about -18 dB and the supply gain -37 to -40 dB, so PSRR there falls to
about 20 dB.

## Power

Power is that drawn from the supply, which also feeds the reference source, plus any power the AG source
delivers (none here: AG sinks the core's current). Power bench (bench/power.sp), `signoff sim
signoff/sylvect.toml power --corner tt,slow_cold,fast_hot,slow_hot,fast_cold` at commit 8254850,
extracted, in uW:

| Corner | Code 0 | Code 15 |
|---|---|---|
| tt | 338 | 411 |
| slow_cold | 238 | 290 |
| fast_hot | 441 | 536 |
| slow_hot | 365 | 443 |
| fast_cold | 289 | 351 |

The specification's limit of 500 uW applies at tt. The supply current scales with VDD and with the PTAT
reference, so fast_hot (3.6 V, 85 C) draws the most. The macro's wiring leaves the power as it was on the
extracted core (commit ee29408), to the rounding of this table.

## Start-up and power-down

Every branch of the filter is a copy of IREF, so the receiver turns the filter off by turning IREF off.
No pin is added. A power-down detector in the core compares a copy of IREF with a fixed leak of 0.3 to
0.7 uA, which is all that it draws in operation. With IREF absent it ties the voltage buffer's
first-stage node to Z, so the PMOS follower sits at Vgs = 0 and Z is released to AG through its load,
and every other branch is off with its bias. The VDD and AG currents then fall to leakage.

The unit gate lines are fed from their diodes through long channels that keep the signal at f0 off the
units (Code changes, below). Those channels would take about 6 us a time constant to bring the lines
back after IREF returns or during a supply ramp, and at code 15 the error of the PMOS line shows at Z.
The detector therefore also shorts both channels while IREF is absent and until its timer (HOLD) has run
out after IREF returns, 12 to 17 us, which is longer than a 10 us supply ramp. Z reaches its operating
level within 1 mV about 3 us after IREF returns, but the response at f0 takes longer at code 15. While
HOLD is asserted the gate lines sit on their diodes, and a tone at f0 reads 0.25 to 0.30 degrees off its
final phase at tt. HOLD's release moves that phase by up to 0.53 degrees for about a microsecond, so at
code 15 the response is back only after HOLD has fallen (the wake-up response deck run by hand at tt on
the extracted macro with every window printed, 2026-12-25, design notes). At tt the release moves Z by
less than 0.3 mV (startup plot below).

The power-down bench (bench/power_down.sp) turns IREF off over 1 us, holds it off for 50 us and turns it
back on over 1 us, at codes 0 and 15, with the usual AG source and Z load. The off-state figures are
averages over the last 5 us of the off time, and wake-up runs from the start of IREF's return until Z
stays within 1 mV of its level from the operating point with IREF on. The start-up bench
(bench/startup.sp) ramps the supply and AG from 0 V in 10 us, with IREF following the supply as a real
source would, and start-up runs from the end of the ramp until Z stays within 1 mV of its level at full
supply. The wake-up response bench (bench/wake_response.sp) reads what the receiver gets back. A 20 mVpp
tone at the operating f0 runs into VIN through IREF's return, with IREF off from the operating point as
after a long power-down, and through the supply ramp. Z is correlated with the tone over windows of two
periods, and the response is back once every later window is within 1 % in amplitude and 0.5 degrees in
phase of the final one, 30 us after the event. A response still out 25 us after the event reads as
100 us. At code 15 the bench also brings IREF back slowly, over 50 us, and reads the response from the
end of that ramp against the final one 60 us on. The project holds the off-state currents to 1 uA each, Z - AG to 50 mV, and wake-up to 20 us
both to 1 mV and by the tone, each the worse of codes 0 and 15. It holds start-up by the tone to the
50 us of the specification's start-up row, which holds Z to 1 mV at codes 0 and 15. Min, typ and max of
these rows are in the electrical characteristics above, and every corner below.

<!-- begin power-down, written by doc/characteristics.tcl -->
Written by doc/characteristics.tcl from the CI run of 2026-12-25 (bash .ci/run on a clean clone of commit b69ae4a), extracted. Each cell gives code 0 / code 15.

| Corner | VDD current off (uA) | AG current off (uA) | Z - AG off (mV) | Wake-up to 1 mV (us) | HOLD falls (us) | Wake-up, tone at f0 (us) | Start-up to 1 mV (us) | Start-up, tone at f0 (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.075 / 0.108 | 0.027 / 0.042 | +0.29 / +0.29 | 2.82 / 3.15 | 13.8 / 13.8 | 5.25 / 15.25 | 1.05 / 1.08 | 2.75 / 5.75 |
| slow_cold | 0.055 / 0.078 | 0.018 / 0.029 | +0.21 / +0.21 | 2.93 / 3.39 | 16.5 / 16.5 | 6.75 / 17.50 | 1.28 / 1.29 | 3.50 / 9.25 |
| fast_hot | 0.097 / 0.140 | 0.033 / 0.053 | +0.31 / +0.31 | 2.74 / 2.98 | 12.0 / 12.0 | 4.75 / 13.00 | 0.86 / 0.91 | 2.25 / 3.50 |
| slow_hot | 0.093 / 0.134 | 0.032 / 0.051 | +0.35 / +0.35 | 3.05 / 3.46 | 12.3 / 12.3 | 5.75 / 5.75 | 1.31 / 1.31 | 3.50 / 4.50 |
| fast_cold | 0.057 / 0.082 | 0.021 / 0.033 | +0.22 / +0.22 | 2.65 / 2.94 | 15.9 / 15.9 | 5.50 / 17.00 | 0.84 / 0.89 | 2.25 / 7.00 |

<!-- end power-down -->

The wake-up figures above hold for IREF returning within 1 us, as in the bench. HOLD is timed from the
bias diode, so a slower return ends it before IREF is back. With IREF returning over 50 us the tone at
code 15 is back 12.5 us (tt), 12.5 us (slow_cold), 11.0 us (fast_hot), 21.5 us (slow_hot) and 5.0 us
(fast_cold) after the end of the ramp (own row wakeup_slow_iref, at most 30 us, same CI run). A receiver
whose IREF rises slowly should count from the end of its rise.

At slow_cold and fast_cold ngspice finds the operating point with IREF off only by its transient
fallback, since the off state leaves some nodes at high impedance, and the sign-off notes it for the
wake-up response bench. The wake-up by the tone at those corners starts from that solution.

The current into the code pins with IREF off is 3 pA or less at every corner (pins_off figures of the
power-down bench in the same CI run). The plot is the startup_wave bench at tt
and code 15 (in `make datasheet` of 2026-12-24 22:33 UTC, commit 81d7c31, extracted), which settles
1.1 us after the end of the ramp.

![Start-up](img/startup.png)

## Code changes

The code pins were driven through 1 kOhm with 2 ns edges, with the filter idle (no input) and Z loaded
by 2 pF and 20 kOhm. The glitch is the largest excursion of Z from its new settled level, and the
settling time runs from the pin edge until Z stays within 1 mV of that level. The steps are held 60 us
each way. Code-step bench (bench/code_step.sp) in `make datasheet` of 2026-12-24 22:33 UTC (commit
81d7c31), extracted:

| Step | Glitch, tt | Settling, tt | Glitch, slow_cold | Settling, slow_cold |
|---|---|---|---|---|
| 0 to 15 | -17.1 mV | 23.1 us | -16.4 mV | 26.0 us |
| 15 to 0 | +6.9 mV | 0.55 us | +5.5 mV | 0.61 us |
| 7 to 8 | -7.0 mV | 0.45 us | -6.3 mV | 0.37 us |
| 8 to 7 | +8.0 mV | 0.99 us | +6.9 mV | 1.05 us |

The step from 0 to 15 is the slow one. The PMOS units that it switches on pull their gate line down by
about 25 mV, and the line recovers through the long channel that isolates it from its diode, with a time
constant near 6 us at tt. That channel keeps the signal off the unit gates at f0 and is part of the f0
placement. The DC level of Z moves by 1.1 mV between codes 0 and 15 at tt (0.8 mV at slow_cold). A tuning
loop that steps one code at a time sees the one-LSB figures.

## Linearity

BP THD at f0 is a row of the specification (at most 3 % at 20 mVpp, on the extracted macro at every
corner, in the electrical characteristics above). The long sweeps run the model, fitted to the extracted
core at each corner, from 5 to 100 mVpp at VIN and from 0.5 to 5 uApp at IIN, at codes 0, 8 and 15.
Their tables, with the input at which THD reaches 3 %, are in [sweeps.rst](sweeps.rst), from `make
sweeps` of 2026-12-24 06:36 UTC (commit 33018a6). THD grows about in proportion to the input, as the
second harmonic of the common gate's exponential law does, and is highest at code 0 and fast_cold, where
3 % is reached at 25.8 mVpp (BP) and 4.0 uApp (LP). One point of each sweep was also run on the
extracted core (before the macro was drawn) at code 8, tt: BP at 20 mVpp reads 1.12 % on the model and 1.38 % on the transistors,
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

In the CI run of 2026-12-24 (bash .ci/run on a clean clone of commit bc685af), the specification's model
row (model_f0, the largest |model - transistor| / transistor f0 over the 16 codes, at most 3 %) reads
1.59 % at tt and 1.26 to 1.85 % over the five corners, on the extracted core with Z read against the
AG source, largest at slow_cold, and the worst code is 12 at every corner. The model returns its port
currents to AG, so read against the AG pin its f0 lies further from the transistors'. The model's BP
phase at f0 lags the transistors' by 2.0 to 2.5 degrees at codes 0 and 15.
The model's own tuning is held at tt as well: its largest step between adjacent codes reads 4.24 %
(model_tuning_step, at most 5 %) and its f0 rises at every code (model_tuning_monotonic). With one unit
too many in the Y sink's MSB group, the model fitted to that core reads a step of 5.71 % at tt in the
same run's fault check, so a fault of the DAC shows in the model. The rows bp_phase_code*, f0_error_pct, model_step_max_pct and
model_reversals of the table below are those figures.

The parameters at each corner:

<!-- begin model parameters, written by doc/characteristics.tcl -->
Written by doc/characteristics.tcl from the CI run of 2026-12-25 (bash .ci/run on a clean clone of commit b69ae4a), fitted by its model bench (bench/model.tcl) at each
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
| bp_phase_code0_transistor_deg | -190.9 | -190.05 | -192.13 | -190.04 | -192.18 |
| bp_phase_code0_model_deg | -193.03 | -192.06 | -194.43 | -192.07 | -194.44 |
| bp_phase_code15_transistor_deg | -197.65 | -196.11 | -199.84 | -196.07 | -199.96 |
| bp_phase_code15_model_deg | -199.99 | -198.34 | -202.37 | -198.38 | -202.41 |
| worst_code | 12 | 12 | 12 | 12 | 12 |
| f0_error_pct | 1.588 | 1.8519 | 1.2604 | 1.7753 | 1.3675 |
| model_step_max_pct | 4.237 | 4.2023 | 4.2534 | 4.2165 | 4.2693 |
| model_reversals | 0 | 0 | 0 | 0 | 0 |

<!-- end model parameters -->

## Layout

![sylvect_core](layout.png)

The core is 70,337 um2, drawn by layout/sylvect_core.py (KLayout, Python) from the kit's nmosHV,
pmosHV and cmim PCells, with its unit arrays in common centroid about their centre units, dummies and
guard rings. layout/sylvect.py draws the macro around it (Layout and pins, above). The README describes
both floorplans.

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
- **f0 placed at five corners.** C1 is trimmed on the extracted macro so that the two ends of the
  tuning range cover 1.45 to 1.55 MHz at the two worst corners (fast_cold at code 0 and slow_hot at
  code 15) with mismatch, rather than placed by the ideal formula, which leaves out moderate inversion,
  Cy, the node-2 pole, the buffer's response and the layout.

## Frequency-locked loop

The macro's code comes straight from the pins through the DAC's pin inverters. A frequency-locked loop
that sets the code against a reference clock is built around the macro as the wrapper sylvect_tuned, at
the typical corner, with its logic as RTL. The README describes it, its pins and its use, and gives its
figures at tt. Its corners, mismatch, hardened logic and drawing are later work (signoff/pending).

## Plots

The committed plots were drawn by `gnuplot doc/plots/datasheet.gp`. The responses, f0 and start-up plots
come from the responses bench at tt, the tune bench at the five corners and the startup_wave bench at tt,
in `make datasheet` of 2026-12-24 22:33 UTC (commit 81d7c31), on the extracted macro. The THD plot comes
from `make sweeps` of 2026-12-24 at commit 33018a6, on the model fitted to the extracted core.

| Plot | Made by |
|---|---|
| img/bp_lp_response.png, img/f0_code.png, img/startup.png | `make datasheet` (responses, tune and startup_wave benches, then `gnuplot doc/plots/datasheet.gp`) |
| img/thd_sweep.png | `make sweeps`, then `make datasheet` |
| layout.png, macro.png | `make layout-png` |
