Design notes
============

These notes keep the design failures met while the circuit was brought up, each with its cause and the
fix that went in. Figures name the run that made them. All figures here come from the schematic.

Tuning and coverage
-------------------

The tune bench (``signoff sim signoff/sylvect.toml tune``) reads a span of 1.530 and a first step of
4.43 % at tt, so the coverage margin that the plan asked for (span of at least 1.47, first step of at most
4.6 %) holds on the schematic. The corners move f0 by 0.868 to 1.168 from typical, close to the budget's
0.871 and 1.165.

- **f0 placed high at fast_hot.** With the first-cut C1 of 18.5 pF the tune bench read 1.456 MHz at code 0,
  fast_hot, above the 1.45 MHz limit, and 1.643 MHz at code 15, slow_cold. Cause: the whole filter on
  transistors places f0 about 2.5 % above the plan's estimate. Fix: C1 raised to four 57.2 um squares
  (19.7 pF), which centres the two coverage margins at about 2.7 % each (1.412 MHz and 1.594 MHz).
- **ry ratio short of the ideal 2.36.** The first current buffer (M1 and M2 at 640/0.7 um) reached a
  ratio ry(0)/ry(15) of 2.195 in its block bench. Cause: the Early voltage of a 0.7 um hv NMOS is only
  about 2.3 V, so RD/ro of M2 was 6.5 % at code 15. A longer M2 loses more to moderate inversion than it
  gains in ro. Fix: M1 and M2 at 1280/1 um, which gives 2.244. RD/ro is still about 3.7 % at code 15,
  above the plan's 2 %.
- **Cy is negative and depends on the code.** The Y admittance of the current buffer reads -0.5 pF at
  code 0 and -1.4 pF at code 15 in its block bench. Cause: node 2 moves by RD/ry times the Y swing, and
  M2's overlap and output conductance turn that into a negative capacitance at Y. The spread across codes
  lengthens the effective tau1 ratio, which recovers most of the span lost above. The model must
  therefore take Cy per code.

Voltage buffer
--------------

- **First cut had 34 degrees of phase margin** (voltage buffer block bench, tt). The 2/8 um load mirror put its pole near 14 MHz, on the
  crossover, with the Z pole near 45 MHz. Fix: a 1/4 um mirror (pole pair near 25 and 50 MHz) and Cc of
  0.49 pF.
- **A 15 MHz crossover is out of reach at 60 degrees.** At 35 uA the follower gives 0.7 mS, not
  0.8 mS, and a wider follower adds gate capacitance between the first-stage node and Z. Fix: the
  crossover was lowered to about 9.4 MHz (loop bench, tt), which keeps 61.6 to 65.1 degrees over the
  corners.
- **Buffer offset of 2.1 mV sigma with a 0.7/3 um mirror** (voltage buffer block bench, 30 samples at tt). The small mirror's threshold mismatch
  dominated. Fix: the 1/4 um mirror, which roughly halves that term.

DAC and bias
------------

- **IDAC copy 1.3 % to 1.5 % high** (dac block bench, three corners). Its drain sits about 1.7 V above the reference diode. Fix: its
  width trimmed from 5.84 um to 5.76 um, which leaves 0.2 % or less at every corner.
- **NMOS units 0.8 % above the PMOS units** (dac block bench). X then carries k (In - Ip), 81 nA at code 15. Cause: the
  PMOS copy that feeds the NMOS reference sat at about 2.4 V source-drain. Fix: a PMOS diode in series
  with the copy, which brings the error to about 0.5 % (28 to 77 nA into X at code 15).

Benches and tools
-----------------

- **Bench current of 11 A.** A behavioural source written as ``i={11+code}*...`` kept only the braced part.
  Fix: expressions in behavioural sources are written without braces.
- **Kit MOS subcircuit failed on parameterised sizes.** Sizes given as ``w={param}`` with ``ng`` broke the
  kit's ``.if`` blocks. Fix: sizes are literal numbers.
- **Comparisons read as redirection.** ``>`` inside a ``let`` or ``if`` of a control section redirects
  output. Fix: ``gt``.
- **Vectors lost across analyses.** After ``reset`` and a new analysis, a vector made in an earlier plot is
  no longer found by name. Fix: values carried between analyses are ngspice variables (``set``).
- **Measurements printed twice.** A ``meas`` prints its own ``name = value`` line, which the sign-off reads
  as a figure, so a later ``echo`` under the same name in other units gave a range. Fix: distinct names.
- **A node named kelvin.** It clashes with ngspice's constant of that name. Fix: renamed.
