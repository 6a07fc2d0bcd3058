Design notes
============

These notes keep the design failures met while the circuit was brought up, each with its cause and the
fix that went in. Figures name the run that made them. Figures come from the schematic up to the
paragraph that re-centres C1 on the extracted core, and from the extracted core after it, unless they
say otherwise.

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

Coverage under mismatch
-----------------------

The rows coverage_code0_mismatch and coverage_code15_mismatch (benches cover_code0 and cover_code15) hold
each end of the tuning range at its worst corner with 30 mismatch samples: mean plus 3 sigma at code 0,
fast_cold, against 1.45 MHz, and mean minus 3 sigma at code 15, slow_hot, against 1.55 MHz. ``make
sensitivity`` (bench/sensitivity.tcl, 40 samples a group) gives sigma(f0)/f0 with the kit's mismatch on in one
group of devices at a time; ``make mismatch200`` repeats the two rows with 200 samples.

The budget at each end, on the schematic with C1 at four 57.4 um squares:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - Code 0, fast_cold
     - Code 15, slow_hot
     - Run
   * - Nominal f0
     - 1.4273 MHz
     - 1.5709 MHz
     - ``signoff sim signoff/sylvect.toml tune --corner C``
   * - Nominal margin to the limit
     - 22.7 kHz (1.57 %)
     - 20.9 kHz (1.35 %)
     - same
   * - Mean of 30 samples less nominal
     - -0.7 kHz (in favour)
     - -0.7 kHz (against)
     - ``signoff sim signoff/sylvect.toml cover_codeN --corner C``
   * - 3 sigma of 30 samples
     - 13.8 kHz (sigma 0.32 %)
     - 10.7 kHz (sigma 0.23 %)
     - same
   * - Budget before layout
     - 9.6 kHz (0.66 % of 1.45 MHz)
     - 9.6 kHz (0.62 % of 1.55 MHz)
     - same (1.44042 and 1.55956 MHz)
   * - Layout (still to come)
     - f0 moves down a few tenths of a percent, which adds to this end's budget
     - f0 moves down a few tenths of a percent, more than at code 0 for node 2, which comes off this budget
     - the extracted rows, in the table below

The 200-sample runs agree: sigma 0.28 % at code 0 (mean 1.42686 MHz, greatest sample 1.43718 MHz) and
0.20 % at code 15 (mean 1.57039 MHz, least sample 1.56226 MHz), no sample outside either limit. Since
the layout moves both ends the same way, C1 can be re-centred on the extracted rows; only the amount by
which code 15 moves more than code 0 then comes off the 1.28 % that the two budgets hold together.

- **Shared references led sigma(f0).** The first 30-sample runs read sigma 0.65 % at code 0, fast_cold
  (mean plus 3 sigma 1.4580 MHz, over the limit) and 0.41 % at code 15, slow_hot. The sensitivity bench
  (40 samples a group) ranked the groups, sigma(f0)/f0 at code 0, fast_cold, then at code 15, slow_hot:
  PMOS copy 0.44 % and 0.29 %, PMOS reference 0.43 % and 0.25 %, NMOS reference 0.22 % and 0.15 %,
  IDAC copy 0.21 % and 0.13 %, Y array 0.10 % and 0.04 %, IREF diode 0.09 % and 0.06 %, voltage buffer
  0.03 % and 0.09 %, C1, C2 and R2 0.05 % and 0.05 %; every other group 0.02 % or less. Cause: two units
  of the weak-inversion PMOS reference and of its copy, whose gm/I turns a fraction of a millivolt of Vth
  into more than a percent of current, and which every unit shares. Fix: the PMOS reference, the copy
  and the NMOS diode hold 16 units each (eight devices of two units' fingers), and the IDAC copy eight
  times its area (46.08/20 um, ng = 8). Sigma is now 0.30 % and 0.21 % in the sensitivity bench, led
  at code 0 by the PMOS copy (0.13 %), PMOS reference (0.12 %) and Y array (0.10 %), and at code 15 by
  the voltage buffer (0.08 %) and PMOS copy (0.08 %). The supply power at code 15, tt, rose from 341 to
  409 uW (power bench).
- **The larger references took 2 % off f0 at code 15.** With the 16-unit diodes tied straight to the
  unit gates, f0 at code 15, slow_hot fell from 1.5717 to 1.5410 MHz while code 0 stayed put, so the span
  lost what the mismatch had gained. Cause: the PMOS diode's 1/gm (50 kOhm with two units at slow_hot,
  line pole near 0.3 MHz) fell eightfold, which took the line's pole up to about f0, so the node-2 and Y
  signals on the units' Cgd came back as unit current. Ideal 1 nF caps on both lines gave 1.5622 MHz.
  Fix: each line hangs on its diode through a fully-on 0.5/20 um channel (1.0 MOhm for PMOS, 0.4 MOhm for
  NMOS at slow_hot), so it floats on its own capacitance above about 30 and 60 kHz. Code 15, slow_hot reads
  1.5762 MHz with C1 at 57.2 um squares, and 0.5 pF of wiring on each line moves that by 0.05 %. The
  start-up row reads 10.9 us at slow_cold, where it read 3.6 us, because the lines settle through that
  channel.
- **The dac block bench read 8 Iu as Iu.** It took Iu as i(vidac)/2, from the two units the reference
  used to have, so with 16 it read iu_ua 5.830 at tt. Fix: the divisor 16 (and the bench's own includes of
  bias.spice and dac.spice); at tt it now reads Iu 0.7289 uA (-0.17 %, as before), a count error of 0.544 %
  at most (0.543 % before) and 51.8 nA into X at code 15 (51.6 nA before). y_settle_us rose from 2.0 to
  2.7 us with the gate-line channels.
- **The AG pin drives more than 20 uA in the heat.** The tune bench (one run a corner) reads
  ag_sink_code15_ua (current out of the AG pin into the AG source and the load at code 15) of 19.1 uA at
  tt, 22.7 uA at slow_hot and 23.0 uA at fast_hot, above the 20 uA the README gave for AG. Cause: M1
  passes 26 units of a PTAT current, 0.87 uA each at 85 C. Fix: none in the circuit. The README's port
  table now asks the AG source to sink 25 uA.

After the core was drawn and extracted, C1 was re-centred to four 56.7 um squares (19.3 pF). The
30-sample rows on the extracted core (``signoff sim signoff/sylvect.toml cover_code0 --corner fast_cold``
and ``cover_code15 --corner slow_hot``, 2026-12-24) then read:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Term, extracted core
     - Code 0, fast_cold
     - Code 15, slow_hot
   * - Nominal f0 (tune bench)
     - 1.4212 MHz, 2.03 % under the limit
     - 1.5797 MHz, 1.92 % over the limit
   * - Mean and sigma of 30 samples
     - 1.4203 MHz, 0.30 %
     - 1.5784 MHz, 0.22 %
   * - Mean plus or minus 3 sigma
     - 1.4330 MHz
     - 1.5681 MHz
   * - Budget left
     - 17.0 kHz (1.17 %)
     - 18.1 kHz (1.17 %)

The layout term came out in favour at code 15. On the same C1 the extracted core reads 0.7 % lower
than the schematic at code 15, slow_hot, but 1.6 % lower at code 0, fast_cold, so the span at the two
corners grew and the two budgets together hold 2.3 % where the schematic held 1.3 %. Removing the
wiring capacitance of N2 and of the node-2 groups from the extracted netlist lowers f0 at code 15,
slow_hot, from 1.5602 to 1.5477 MHz (C1 at 57.4 um), so with the gate lines isolated from their diodes
the capacitance at node 2 no longer costs span.

- **f0 followed the AG source.** With AG driven through the fixture's 50 Ohm, the conditions bench
  (``signoff sim signoff/sylvect.toml conditions --corner slow_hot``, extracted core) read 1.5301 MHz at
  code 15, slow_hot, from a 0 Ohm AG source, below the 1.55 MHz limit, and coverage held only for AG
  sources of 21.5 to 130.5 Ohm. A stiff AG source, the one a user would bring, failed. Cause: the AG
  impedance lies in series with M1's source and in the return of R2 and C2, and the 50 Ohm of the
  fixture had been part of the f0 placement. Fix: RAG, about 40 Ohm of rppd (20/2.8 um) inside the filter
  between the AG pin and the core, C2 and R2, and the fixture's AG source cut to 10 Ohm. With C1 at four
  56.75 um squares the two 30-sample rows then read 1.4302 MHz at code 0, fast_cold, and 1.5714 MHz at
  code 15, slow_hot (cover benches, one run each, on the circuit of commit 33018a6), budgets of 19.8 kHz
  (1.36 %) and 21.4 kHz (1.38 %), where they were 1.17 % each before. The AG source range that
  coverage allows is in the datasheet.

Layout
------

The core is drawn by layout/sylvect_core.py in rows of kit PCells. Each row carries Metal2 tracks, one a
net, over the devices or in a channel below them, and every net that spans rows has one Metal3 trunk in
a bus on the left. ``signoff extract signoff/sylvect_core.toml`` gives the wiring capacitance that
replaced the schematic's estimates (Y 50 fF, X 40 fF, N2 30 fF, Z 40 fF): Y 464 fF, X 572 fF, N2
173 fF and Z 114 fF, counted to every other net. The groups add to Y and N2 when switched in, up to
425 fF (Y_G0 to Y_G3) and 401 fF (N2_G0 to N2_G3) at code 15.

- **Couplings in the voltage buffer raised f0 at code 15 by 7.5 %.** The first extracted core read
  1.678 MHz at code 15, slow_hot, where the schematic read 1.572 MHz, and 1.046 against 1.037 MHz at
  code 0 (tune bench). With only the grounded wiring capacitance kept, it read 1.569 MHz. Cause: the load
  mirror sat in the bottom row, 300 um from the pair, so the mirror diode and the first-stage node ran
  side by side in the bus (67 fF between them), and the first-stage node also coupled to Z and to D0.
  The buffer's closed-loop response rose by about 0.3 dB at 2 to 4 MHz, which moves the flat BP peak
  (Q near 0.35) by several percent. Fix: the mirror in a row of its own beside the pair, and the
  first-stage node's track kept apart from the mirror diode and Z. The coupling fell to 1.3 fF, f0 at
  code 15, slow_hot, to 1.560 MHz, and the loop bench reads 63.0 degrees at tt.
- **Y and N2 tracks side by side.** The first track order in the common-gate rows put Y beside N2,
  116 fF between them, which the node-2 gain (RD/ry, up to about 5) turns into a negative capacitance
  at Y. Fix: Y and N2 tracks at the two ends of the 10 um fingers, and their trunks apart in the bus.
  The coupling is now 42 fF, most of it between M2's own source and drain strips.
- **X beside a Y group.** X ran next to Y_G3 in the NMOS array (72 fF), a path from the current buffer's
  output back to its input once bit 3 is set. Fix: X between VSS and the NMOS diode track.
- **One device object placed twice.** The load mirror was listed as the same two objects twice, so two
  halves were drawn without vias (kit DRC M1.d, small Metal1 areas). Fix: four separate devices.
- **Contacts merged into bars.** Where the ring's tap column crossed a row's tap strip, the two contact
  rows touched and read as contact bars (CntB.a, CntB.b2, Cnt.b). Fix: each keeps its contacts clear of
  the other's.
- **N-well ties too close to the well edge.** NW.e1 wants 0.62 um of N-well round an N+ tie in thick
  oxide; the first wells gave 0.3 um. Fix: 0.7 um round every tie, and the pair's and follower's
  wells 1.5 um past their devices.
- **Small Metal2, Metal3 and Metal4 areas.** A gate leg marked its net at the finger's edge, so the
  track stopped short of the via at the finger centre, and a port trunk used in one row had no length
  (M2.d, M3.d). The via stack to the Cc plates had bare Metal4 pads (M4.d). Fix: tracks and trunks of a
  least length, and the via at the leg's own x, and 0.42 um pads at the Cc vias.
- **Dummies not dropped by LVS.** Dummies with their gate on the gate line and source and drain on the
  rail came out as extra devices. Fix: every dummy ties its gate to its own rail strip, so it is shorted
  and dropped.
- **A dummy inside a row shorted the PMOS gate line to VDD.** Its gate tie reached up to the gate line
  over it. Fix: dummies inside a row, and the reference halves whose gate is not the line, take their
  gate bar below the active.
- **Reference halves miscounted.** The first PMOS map held 18 halves of the PMOS diode and of its copy
  and 6 of the N1 group of 8 units, which LVS reported as W = 360 um against 320 um. Fix: the map
  recounted; every group's count is checked against the schematic by LVS.
- **D0 beside Z.** The code-step bench (``signoff sim signoff/sylvect.toml code_step --corner tt``) read
  Z peaks of +28, -26, -29 and +30 mV for the steps 0 to 15, 15 to 0, 7 to 8 and 8 to 7. Cause: in the
  PMOS bias row the D0 track ran next to Z, 24 fF between them, so each 2 ns pin edge reached Z past
  the buffer. Fix: the VSS track between Z and the code tracks, which leaves 3.7 fF (CI run of
  2026-12-24, commit 8496d50). The same bench now reads -17.1, +6.4,
  +4.6 and -8.2 mV, and what is left at 0 to 15 is the gate-line kick below.
- **A full-scale code step settles in 23 us.** At tt the code-step bench reads 23.1 us for Z to come
  within 1 mV after the step from 0 to 15, against 0.5 to 1.0 us for the other three steps, where the
  review read 4.5 us on the first schematic. Cause: the PMOS units that the step switches on pull the
  PMOS gate line down about 25 mV, and the line returns through the 0.5/20 um channel from its diode
  with a time constant near 6 us, which Z follows (waveforms of PGATE, NGATE and Z from the same
  deck at tt, one run). The NMOS line, kicked up 44 mV, returns
  with a time constant near 2.3 us. No fix: that channel keeps the
  node-2 and Y signals off the unit gates at f0, which holds f0 at code 15, and a lower resistance or
  a capacitor on the line trades that against settling. The datasheet states the settling.

Power-down
----------

IREF off is the filter's power-down mode. The detector (circuit/power_down.spice) pulls its node OFF
down by a copy of IREF and up by a fixed leak. While IREF is absent OFF closes a switch from the
buffer's first-stage node to Z and holds the timer TIMER at VSS, and HOLD, the timer inverted, shorts
both gate-line isolation channels. The power-down bench (``signoff sim signoff/sylvect.toml power_down
--corner C``) and the startup bench, now at codes 0 and 15, cover it.

- **An NMOS leak was too strong.** A 0.5/100 um hv NMOS with its gate at VDD carries 0.9 to 2.8 uA over
  the corners (device deck at the five corners, outside the project), three to four units' current for
  a part that should cost about one. Fix: a 0.5/100 um PMOS with its gate at VSS, 0.29 to 0.72 uA, against a
  copy of 2.0 to 3.0 uA. With IREF present the copy sits in triode, so the leak is the whole cost.
- **A short hold released the gate lines in the middle of the supply ramp.** With a 0.22 pF timer fed
  by 60 nA, HOLD fell about 6 us after IREF returned, and start-up at code 15, slow_hot, read 37.8 us on
  the schematic (startup bench). Cause: the timer rose at 0.25 V/us, faster than half the supply does in
  a 10 us ramp, so it crossed the inverter threshold while VDD was still rising, and the PMOS gate line
  then lagged the supply through its isolation channel. Fix: 0.3 pF fed by about 30 nA, so HOLD falls
  12 to 17 us after IREF returns and after the end of the ramp. Start-up at code 15 now reads 1.3 us at
  slow_hot and slow_cold on the extracted core, and wake-up stays near 3 us because Z settles while the
  lines are still shorted.
- **The second pass of a deck read the first pass's operating point.** The power-down and startup decks
  loop over codes 0 and 15, and took the final level as ``op1.final``, which at code 15 is still code
  0's operating point. Wake-up at code 15 then read 60 us (never within 1 mV) at tt. Fix: the final
  level is carried into the transient as a variable.
- **The HOLD timing voided a faulty run.** With the leak left out HOLD never rises, the measure of its
  fall found nothing, and the run gave no figure, which a fault check counts as a crash. Fix: the bench
  measures HOLD only when it was asserted in the off time, and says so otherwise.
- **TIMER loaded by its own wiring.** The first layout spread the timer devices along a 120 um row and
  ran TIMER through the bus beside HOLD and OFF, which put 103 fF on the 0.3 pF node and would have
  stretched HOLD by about a third. Fix: the timer devices stacked over each other with the capacitor
  beside them and a short trunk of their own, 10.9 fF.
- **New trunks beside Y_G3 and Z.** With OFF next to the bus it ran 1.2 um from the Y_G3 trunk (2.5 fF)
  and picked up 0.76 fF to Z. Fix: the short HOLD trunk goes first, so HOLDB and OFF sit about 1.9 um
  further out, and Z sees 0.34 fF of OFF.

With the detector drawn, the extracted core reads the same f0 at the coverage corners as before it, to
within 0.003 % (tune bench at slow_hot and fast_cold, one run each before and after).

The rows wakeup and startup judge Z's DC level, which is back within about 3 us, while f0 at code 15
waits on HOLD. The wake_response bench (``signoff sim signoff/sylvect.toml wake_response --corner C``)
therefore runs a 20 mVpp tone at the operating f0 into VIN, through IREF's return from IREF off at the
operating point and through the 10 us supply ramp, at codes 0 and 15. It correlates Z with the tone over
windows of two periods and compares each window with the final one, 30 us after the event. The own rows
wakeup_response (at most 20 us, as wakeup) and startup_response (at most 50 us, as the specification's
start-up row) hold the time until every later window is within 1 % in amplitude and 0.5 degrees in
phase. At tt on the extracted macro (run of 2026-12-25, commit 3ba81a7) code 15 reads 15.25 us after
IREF's return. The same deck run by hand with every window printed (before its windows were read from
the end back, with the same step ceiling) shows why. While HOLD is asserted the phase at f0 sits 0.25 to
0.30 degrees off the final value, inside the limit, and HOLD's release moves it by up to 0.53 degrees
for about a microsecond. Code 0 is back in 5.25 us, and after the supply ramp the codes read 2.75 and
5.75 us. In the CI run of 2026-12-25 (commit 3ba81a7) the worst corner is slow_cold, code 15, for both:
17.5 us after IREF's return, where HOLD falls at 16.5 us, and 9.25 us after the supply ramp.

- **The first correlation read Z's DC level as a change of the response.** The first run at tt read
  code 0 back 34.7 us after IREF's return and code 15 never, with its final response moving by 6.6 %
  and 4.0 degrees over 5 us. Cause: Z's 1.65 V, 300 times the tone, was left in the product with the
  tone, and the integral's error on it over the simulator's uneven steps changed from window to window.
  Fix: Z's final DC level, its average over the last window, is taken off first. The deck as it stands
  then read 5.25 us at code 0 and 15.25 us at code 15.
- **A 20 ns step ceiling left a quarter of the phase limit as noise.** At 20 ns the settled windows at
  code 15 scattered by up to 0.25 degrees and the final response moved by 0.15 degrees over 5 us, more
  than the fifth of the limit that the bench allows, so the wake-up read 100 us (tt, extracted, the
  same deck run by hand at 20 and at 10 ns). Fix: 10 ns, where both stay within 0.05 degrees.
- **A settling measure could keep a crossing that was not there.** The power-down and startup decks take
  the last 1 mV crossing of Z with ``cross=last``. When Z never leaves 1 mV the measure fails and writes
  nothing, so the figure rested on no crossing of its own run. Fix: the vector is set to the event's time
  before the measure, so no crossing reads zero.

Whole-filter macro
------------------

layout/sylvect.py draws the macro sylvect: the core's GDS as a child cell, C1 and C2 as 2 x 2 blocks
of cap_cmim on its left, R2 upright in the 14 um channel between the plates and the core's bus, RAG on
its side between C1 and C2, and every wire by coordinates from the core's trunk labels. Each
capacitor's top plate faces the core (IIN for C1, X for C2) and its bottom plate the low-impedance
side (VIN, AGI). The AG return is a star at RAG's inner pad (AGI): the core's AG trunk on a 3 um
Metal4 branch with a Metal4 strap down the trunk, R2's bottom end on Metal2 and C2's bottom plate on
Metal5, each its own wire, so no resistance lies in both M1's source and the C2 and R2 return.

The parasitics bench (``signoff sim signoff/sylvect.toml parasitics --corner tt``, 2026-12-24, on
the layout of commit 81d7c31) reads the capacitance of each net, to ground and to every other net:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted core
     - Extracted macro
     - Added by the macro
   * - Y (IIN)
     - 463.5 fF
     - 506.0 fF
     - 42.4 fF
   * - X
     - 571.6 fF
     - 618.0 fF
     - 46.4 fF
   * - N2
     - 173.2 fF
     - 173.7 fF
     - 0.5 fF
   * - Z
     - 105.7 fF
     - 124.1 fF
     - 18.4 fF
   * - VIN
     - (a port of the filter only)
     - 131.6 fF
     -
   * - AGI
     - (a port of the filter only)
     - 327.8 fF
     -

The macro's own wiring, not the plates, is counted: the kit's cap_cmim and rppd stand as devices in
both netlists. Y and X each stay under the 100 fF that the plan allows them (own rows macro_wiring_y
and macro_wiring_x). Z's share includes the ZSENSE tie and the Z wire to the top edge.

With C1 at four 56.75 um squares, as trimmed on the extracted core, the extracted macro read 1.4160
MHz at code 0, fast_cold, and 1.5810 MHz at code 15, slow_hot (tune bench), 0.19 % and 0.09 % below
the core, and the 30-sample rows (``signoff sim signoff/sylvect.toml cover_code0 --corner fast_cold``
and ``cover_code15 --corner slow_hot``, one run each) left budgets of 22.4 kHz (1.55 %) and 21.0 kHz
(1.35 %), 0.2 points apart. C1 was re-centred to four 56.7 um squares:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Term, extracted macro, C1 at 56.7 um
     - Code 0, fast_cold
     - Code 15, slow_hot
   * - Nominal f0 (tune bench)
     - 1.4173 MHz
     - 1.5824 MHz
   * - Mean and sigma of 30 samples
     - 1.4166 MHz, 0.26 %
     - 1.5815 MHz, 0.18 %
   * - Mean plus or minus 3 sigma (own rows)
     - 1.4277 MHz
     - 1.5730 MHz
   * - Budget left
     - 22.3 kHz (1.54 %)
     - 23.0 kHz (1.48 %)

The two budgets lie 0.06 points apart, within the 0.3 points that the plan allows. The CI run in the
README repeats both rows.

- **TopMetal1 notches at C1.** The kit's DRC on the macro (``signoff run signoff/sylvect_macro.toml
  --only drc,lvs``) found TM1.b notches along C1's block and none at C2. Cause: the TopMetal1 filled
  over each block, to close the gaps between its squares that are narrower than the TopMetal1 space,
  took its edges at a fixed inset from the MIM, but the cmim PCell insets its own TopMetal1 by an amount
  that depends on the square's side (0.11 um at 67 um, 0.025 um at 56.75 um, none at 56.7 um), so at C1
  the two edges stepped by less than TM1.b. Fix: the fill takes the edges of the PCell's own TopMetal1.
  The kit's DRC then read no violation.
- **The LEF was smaller than the macro.** Magic keeps no shape of a layer that it does not model, and
  the core's thick-oxide box, which sets the macro's right, top and bottom edges, is one, so the first
  LEF's SIZE was short of the GDS extent (``make lef``). Fix: a placement boundary (prBoundary)
  over the whole extent, which layout/lef.tcl reads with the mask hints; the LEF now reads 347.52 by
  360.11 um, the GDS extent.
- **VIN's pin spans C1's bottom plate.** Magic writes a pin as the metal under its label, so VIN's
  Metal5 pin in the LEF runs from the left edge across C1's bottom plate at the wire's height, 138.2 by
  10 um. No fix: a receiver's wire may land anywhere on it, and the other routing layers over the plate
  are obstructed.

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

Model
-----

The model bench (``signoff sim signoff/sylvect.toml model``) fits the Verilog-A VCII (model/sylvect_vcii.va)
to the extracted core at one corner and runs it and the transistors in the same filter over the 16 codes.

- **A pole on beta alone left the model's f0 3.9 % off.** The first fit took one pole on the conveyed
  current from the phase of Ix/vy and a constant Y conductance, and the model placed f0 up to 3.9 % away
  from the transistors at tt (model bench, development run). Cause: the Y conductance itself falls
  across the band, because the common gate's channel current lags vy, and a phase fit of beta cannot
  carry that into the Y admittance. Fix: a pole fy on the Y channel current, per code, with G0 and fy
  fitted to the Y conductance at 1 and 2 MHz and Cy to the susceptance at their geometric mean, and
  beta's pole fitted to the magnitude of Ix/vy times ry at the same two frequencies. The model bench
  then read 1.33 % at tt, 1.34 % at slow_hot and 1.22 % at fast_cold (development runs before RAG
  went in), and 1.61 % at tt after it.
- **The model lags 2 to 3 degrees more than the transistors at f0.** At tt the model bench prints
  -193.0 and -200.0 degrees for the model at codes 0 and 15 against -190.9 and -197.6 degrees for the
  transistors. The CI run of 2026-12-24 (commit 8496d50) reads 2.0 to 2.5 degrees
  at every corner. The cause was not isolated: the fit matches the port admittances and the conveyed
  gain between 1 and 2 MHz only. No fix, since the f0 error stays within the specification's 3 % (1.85 %
  at most in that run).


Frequency-locked loop
---------------------

The loop is built as first-cut transistors and RTL at the typical corner (circuit/tuned.spice and the
blocks it includes, rtl/). Its benches are stimulus, detector, decision_noise, fll_logic, idle, balance
and lock; the figures below are from runs of ``signoff sim signoff/sylvect.toml BENCH --corner tt`` on
2026-12-25 unless a note names another.

Stimulus, level shifters and retiming:

- **The storage node of the clock-present one-shot had no DC path.** With a MIM capacitor there the
  operating point did not solve. Fix: an hv NMOS gate capacitor.
- **Code-array currents 15.6 % low.** 0.73 um fingers lost width against the IREF diode's 5 um fingers.
  Fix: 0.85 um fingers, which read 0.502 uA at code 0 and 1.185 uA at code 15.
- **The f2/f1 ratio read 0.78 % high with the AG switch's gate tied to AG.** The source node moved 0.65 V
  between states and dumped its charge into IIN at each pulse. Fix: complementary switches.
- **Break before make at the end of a pulse.** Symmetric drivers crossed at mid-rail, where neither
  switch conducts, for 0.15 ns. Fix: drivers that close fast and open slowly.
- **Break before make still at two of every pulse's four edges, and the ratio 0.048 % off at code 0.**
  The retiming flip-flop made QB with an inverter behind Q, one gate delay later, which the drivers'
  skew did not cover: the NMOS pair broke about 0.1 ns before making at the start of every sink pulse
  (the sink node fell 240 mV) and the PMOS pair at the end of every source pulse, a fixed charge of
  about -0.45 fC and +0.14 fC a pulse, which weighs more as the code's current falls (0.028 % at code
  15, 0.048 % at code 0, DVDD 1.2 V). A first fix, a slave whose two sides load from the master at
  once, read 0.053 % at code 0, since one side took the master's weakly held node and QB rose 130 ps
  late. Fix: both slave sides driven by full-size master inverters and held by clocked keepers (Q and
  QB about 30 ps apart), and each switch pair's gate drivers cross-coupled so that a switch opens only
  once its partner has closed (about 0.1 ns of overlap at both ends). Codes 0 and 15 then read 0.0006
  to 0.0077 % at DVDD 1.08, 1.2 and 1.32 V; the stimulus bench runs both codes and takes about 340 s of
  CPU a run. The capacitance at IIN is unchanged.
- **Drivers on AG were slow** (body effect), and the ratio read 0.26 % low. Fix: drivers on VDD.
- **The NMOS gate line settles about 45 clocks after ON.** Windows from clock 24 read 0.24 % low. Fix: the
  bench's windows start at clock 48. A calibration turns ON on with CAL, 30 us before its first window.
- **IIN capacitance of 26 fF** with 5/20 um sinks and 1 um switches. Fix: 2.5/10 um sinks, 2/20 um
  sources and 0.5 um switches, about 19 fF by hand estimate with 8 fF of wiring.
- **An operating point settled on a latch's balance point** (287 uA) and read as idle current. Fix: idle
  states are reached by a transient.
- **The shifter's hold device stalled the transient at DVDD 1.32 V** at the kit's least width. Fix:
  0.3 um.

Detector, integrator and comparator:

- **A single squarer with its coupling released by one switch** took a -49 mV step onto the signal gate
  alone and saturated the integrator in the first window. Fix: replica gates released by identical
  switches with half-size dummies.
- **A squarer of one NMOS and one PMOS** gives about 50 uV of output, and its floating gates drift about
  30 uV/us in the kit's model while the drains couple into them, so f2 read 4 to 7 % above f1. Fix: a
  Gilbert cell with the tone on both ports, which has no fundamental, with local cascodes on its drains.
- **The comparator decided VOP > VON with -21 uV at its input.** The holding latch loaded the two
  outputs unequally. Fix: equal inverters between the latch and the holding latch.
- **The integrator lost 0.5 % of its state per window pair.** Each steering line follows its capacitor by
  the cascode's inverse gain, and every swap handed the line's charge to the other capacitor. Fix:
  second-level cascodes of L = 4 um and a lower PMOS cascode level.
- **Cascode gate levels collapsed at each steering edge** and took about 1 us to recover on plain diodes.
  Fix: source followers on diode stacks, about 30 ns.
- **The bench read 0.05 % of error from the simulator's step** at a 2 ns ceiling. Fix: 1 ns. Equal tones
  then read 0.079 % apart, against the 0.1 % row.

Logic and integration:

- **A code change one cycle before the end of a window.** The outputs lag the state by one register, so
  at the step from k to k + 1 the code moved one cycle before integrate fell. Fix: the step is
  registered and lands on the same edge as integrate.
- **One lock in 99 missed with 10-period windows.** With the comparator model's decision noise (1.22 %
  of f0 for a pair of 10-period windows at code 15, from the decision noise bench) a short decision two
  codes from the boundary went wrong at 1.7611 MHz and the search locked at code 14, which the last
  decision cannot undo. Fix: 20-period windows (0.87 %) and 40 pairs in the last decision, whose
  3 sigma is then 0.29 % of f0 against 0.3 %. The testbench then reads no failure in 110 cases.
- **READY waited on itself.** READY's detector is biased only while a calibration is asked for, so that
  the idle loop draws nothing, but the logic raised active only once READY had been high for 30 us.
  Fix: active rises with CAL and stays high through the wait for READY.
- **The logic ran once a deck.** Icarus's engine cannot be started again in the same ngspice process
  ("This VVP simulation has already run and can not be reused"), so the second and third transients of
  the first idle bench ran with the logic dead. Fix: each deck runs one transient with the logic in it;
  the idle bench runs its three cases in one transient and the balance bench one side a run.
- **No operating point of the loop.** The coupling nodes between resets and the latches have no DC path,
  and ngspice ended in NaN. Fix: ``.option rshunt=1e12`` in the loop's decks, 1 TOhm from every node.
- **The balance search of the decision noise bench ran away.** Its bisection moved the wrong bound, so
  the balance left the 10 % window. Fix: a larger f1 magnitude moves the upper bound down.
- **A one-point noise sweep writes no spectrum.** Fix: three points around each tone, the middle one read.
- **A lock on transistors does not fit CI, or this session.** Every edge of the clocked 3.3 V blocks
  costs ngspice a few timepoints, about 290 a CLK cycle in the stimulus bench, and the loop's own
  devices cost as much a timepoint as the filter's. The first idle bench, the loop alone for 16 us with
  5 us of search, took 16.6 minutes of CPU, and a lock with the bench's windows is about 3,000 cycles,
  which would take hours around the schematic filter and more around the extracted macro. Fix so far:
  the idle bench runs 9 us with under 3 us of search, the stimulus bench runs its three DVDD levels as
  separate runs, and the lock and balance benches run outside CI (signoff/pending).
  KLU and reltol 1e-3 in the lock and balance decks cut the cost to about 50 s of CPU a simulated
  microsecond of loop and schematic filter (from about 130 s; hand runs of the lock deck, 1.5 us each),
  which still puts a lock at about 2.5 hours.
- **The balance bench's first whole run gave no figure.** Both sides ran their 14 us transient on the
  schematic (about 50 minutes of CPU each), and then the measure of the integrator's output named the
  differential vector v(xdut.xloop.vop,xdut.xloop.von), which the measure did not find ("no such
  vector"). Fix: the difference is a vector of its own, and the deck writes its saved nodes to a raw
  file in its run folder right after the transient. With KLU and reltol 1e-3 a side now takes about 20
  minutes of CPU.
- **Every decision on transistors went one way.** The balance bench at codes 0 and 15 read both sides
  of f0 as "lower the code" (integrator output -0.53 and -0.52 mV at code 0, -1.14 and -1.04 mV at code
  15, bench windows of 2 periods of f1, schematic, tt, commit 173d07d). A run that saved Z and the control
  lines at code 0 showed equal tones at Z (2.90 and 2.86 mV) but 30 % more integrated output in the f2
  window, with the integrator rising only in the half of each period where Z was low. The detector's
  coupling was released at the start of the f1 window, a guard period after source A had started, so
  the coupling capacitors took Z's instantaneous value (3.9 mV into the tone), and the squarer then read
  (v - 3.9 mV) squared, whose constant term did not cancel between the windows. Fix: the sequencer ends
  RESET before the guard's tone starts, so the coupling is released on Z's DC level, and the logic's
  testbench fails a reset while a source drives (30 such errors and 109 failures with the old
  sequencer).
- **The balance bench missed its strobe at code 0.** Its 14 us transient, sized at code 8, ended before
  the decision was read at the lowest target (strobe at 13.74 us). Fix: the transient's length scales with
  the target's period.
- **A restart's cut window read as a fault in the logic's testbench** once RESET no longer covered the
  guard period: the cut window was judged at the edge where RESET rose, and no later reading fell inside
  RESET to discard it. Fix: a window that ends at the edge where RESET rises counts for nothing, as one
  cut by an abort.
- **A latch model with no delay raced the reset in the logic's testbench.** RSTN drops active and the
  code lines at the same moment. Fix: the model closes 3 ns after active falls, as the shifters and
  enable gates delay ON.
- **The decisions still went one way after the release was moved, and worse at code 15.** With the
  coupling released on Z's DC level the balance bench read -0.20 and -0.20 mV at code 0, -1.37 and
  -1.29 mV at code 8 and -6.96 and -6.31 mV at code 15 (both sides, commit b63a9ca), so the +1 % side
  is wrong at every code. At code 15 Z sat 19.5 mV below AG before the first tone, against +2.4 mV with
  EN low and the loop off, and its mean then moved by 12 mV through the two windows; the loop draws no
  DC from IIN, Z or IREF (under 1 nA), but the DAC's internal gate lines of the filter sat 13 to 18 mV
  away from their values with the loop off, so the filter had not recovered from ON rising 4 us
  earlier, and the AC-coupled detector read the moving DC as power, more in the later f2 window. A
  hand run of the detector bench's deck fed with the loop's own Z waveform at code 0 balanced within
  0.11 %, so the detector, integrator and shifted control lines are not the cause. A latch that held
  the integrator in reset until the first window changed no figure and was taken out. A hand run at
  code 15 (target 0.91 % above f0) with the first decision 27 us after ON (a fixed-code logic image
  with a lead of 36 periods of f1, 40 us, commit af2b8be) showed Z recovering from -19 mV at 3 us to
  -1.4 mV at 15 us, +1.7 mV at 25 us and +2.4 mV at 30 us, and then the two windows integrated +2.007
  and -2.007 mV, a net of -0.46 uV against the +13 uV or so that the target's offset should give: the
  chain balances once the filter has settled, and the residual drift of Z (about 0.1 mV/us at 25 us)
  is still of the order of the signal. Open: the disturbance of the filter when ON rises (the 1.5 pF of
  follower gates that ON switches onto the IREF pin is the first suspect) against the product's 30 us
  READY wait (signoff/pending).
- **Each high code line cost about 100 nA in idle.** The 1.2 to 3.3 V shifter's hold device conducts
  while its input is high, and after a lock the logic kept its code on the lines. Fix: the logic parks
  its code lines low 4 cycles after active falls (rtl/fll_park.sv), once the 3.3 V latch has closed, and
  puts the held code back on them in the cycle active rises.
- **The tune bench on sylvect_tuned ran, but every run was marked failed.** It runs an operating point
  and an AC sweep at each of the 16 codes, and the logic in Icarus answers only the first analysis of an
  ngspice process: a hand run that changed the code pins with ``alter`` and no reset met the same
  "already run" message at its second analysis. The coverage decks, with one analysis each, run. The
  deck was taken out; a tuned tune bench needs one analysis a run (signoff/pending).
- **The VDD current with the clock stopped mid-search is about 3 uA** (idle bench, tt), since the logic's
  active level stays high with no clock: READY's detector stays biased and the shifters of the high
  lines draw through their hold devices. The stimulus lets go of IIN 1.9 us after the last edge and the
  code stays. A receiver that stops the clock before DONE should pulse RSTN.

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
- **A reset drops the save list.** After ``reset`` ngspice saves every node for the next analysis, and a
  ``save`` given before the reset is forgotten. Fourteen decks therefore kept every node of the extracted
  core after their first reset, and the conditions bench grew past 12 GB. Fix: the save list is given
  again after every reset. A noise analysis under a save list has no data ("no data saved for Noise
  analysis"), so the noise bench deletes the list before its ``noise`` line.
- **The filter bench took the most CPU in CI.** Its two transients ran to 30/f0 at 40 points a period of
  the 10 f0 tone, about 330 s of CPU a corner, and the post step read two periods of f0/10. Fix: the
  transients stop at 14/f0, four periods of f0 of settling and one period of f0/10 read, with the same
  step, which takes half the CPU time (paired runs at tt: 349 to 376 s before, 171 to 196 s after).
  The measurement's own resolution, from one settled record read with windows that should agree, is
  about 0.005 dB on bp_select_db and 0.006 dB on lp_select_db, and the figures moved by less (runs of
  ``signoff sim signoff/sylvect.toml filter --corner C`` before and after, commit 345abde's circuit):

  .. list-table::
     :header-rows: 1

     * - Corner
       - bp_select_db before
       - bp_select_db after
       - lp_select_db before
       - lp_select_db after
     * - tt
       - 10.5048
       - 10.5014
       - 47.3380
       - 47.3380
     * - slow_cold
       - 10.2752
       - 10.2702
       - 46.3383
       - 46.3380
     * - fast_hot
       - 10.7589
       - 10.7563
       - 49.0390
       - 49.0390
     * - slow_hot
       - 10.2306
       - 10.2270
       - 46.4035
       - 46.4042
     * - fast_cold
       - 10.7788
       - 10.7753
       - 48.9477
       - 48.9491

  The tone amplitudes moved by 0.06 % or less. A shorter settling of three periods of f0 moved
  lp_select_db by about 0.01 dB, and 20 points a period of the 10 f0 tone read lp_select_db 0.9 dB high,
  so neither was taken. The step itself reads the 10 f0 amplitudes 2 to 3 % low against 80 points a
  period, which leaves lp_select_db about 0.2 to 0.3 dB high, far from its 30 dB limit.
- **CI took 33 minutes with the power-down benches.** The clean-clone run of commit 48e492f took 1982 s:
  1122 s for the rows, 543 s for the four circuit faults and about 290 s for the core's configuration.
  Summed over the corners, the model bench ran 1747 s, the THD benches 1170 and 988 s, tune 944 s,
  filter 868 s, startup 826 s and power_down 617 s, on 8 cores that every phase kept busy. Causes: the
  startup bench now runs two codes at a 20 ns step ceiling, the power-down bench adds two 113 us
  transients a corner, and the DAC fault now runs the model bench as well. Fixes, each checked against
  that run at the five corners:

  - startup at a 100 ns step ceiling: settling times 0.01 to 0.03 us shorter (1.0781 against 1.1035 us
    at tt, code 15), from the linear interpolation of the crossing on the coarser steps
  - power_down at a 200 ns step ceiling: every figure within 0.5 %, wake-up within 0.013 us
  - thd_bp and thd_lp at 12 periods in place of 20, the last 5 read as before: THD moved by 0.0005
    points at most
  - tune: the operating point is solved at codes 0 and 15 only, where its figures are printed, because
    each op costs about as much as the AC sweep, and the sweep runs from 295 kHz to 10 MHz in place of
    100 kHz to 30 MHz. The Z offsets and the AG current are unchanged. f0 moved by 175 ppm at most, in
    either direction, because the 100-a-decade grid no longer falls on the same frequencies, which is the
    resolution of the peak search itself (1.58239 against 1.58260 MHz at code 15, slow_hot; 1.41875
    against 1.41872 MHz at code 0, fast_cold).

- **A pipe in a row's text split the datasheet's table.** The sign-off escapes it in table.md, and
  doc/characteristics.tcl split its lines on every pipe, so the row logic_lock_error (worst
  \|f0/target - 1\|) was not found. Fix: the script reads an escaped pipe as part of its cell and writes
  it escaped again.
- **make datasheet stopped at the power bench.** Run at all five corners, the power bench reported the
  power row, which the specification sets at tt alone, as missed at fast_hot (534 uW), ``signoff sim``
  exited non-zero, and xargs stopped the remaining benches and the plots. Fix: the target runs power at
  tt only, and the datasheet's five-corner power table names the command that made it.
