Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the
plan and worked concrete cases through it by hand. A second review of the plan added two cases later.
Every fix below is in the circuit or the benches, and no limit was eased. The last column names the
bench or run in this project that covers the case. Rows are run by ``signoff run signoff/sylvect.toml``
at the five corners (tt, slow_cold, fast_hot, slow_hot and fast_cold) on the extracted macro (the
extracted core in the loop and model benches) unless the row says otherwise; rows covered before the
macro was drawn name the run on the extracted core that covered them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - f0 at code 15 falls below 1.55 MHz at slow_cold with the 50 Ohm source, because placing f0 on
       ry = VT/I alone leaves out the source resistance, moderate inversion, Cy and the node-2 pole.
     - serious
     - f0 is placed with the whole filter on transistors, source and load included, and C1 is trimmed
       against the tune bench at every corner rather than against a formula.
     - tune bench, rows f0_code0 and f0_code15 at every corner
   * - 2
     - The Z buffer's phase margin falls to 38 to 47 degrees once the load mirror doublet and the follower's
       gate-drain capacitance on the first-stage node are counted.
     - serious
     - The load mirror is small (1/4 um) and in strong inversion, which puts its doublet near 25 and
       50 MHz, and Cc of 0.49 pF lowers the crossover to about 9.4 MHz, well below the doublet.
     - loop bench (Tian's double injection at ZSENSE on the whole filter), row phase_margin, crossover
       printed beside it
   * - 3
     - The model's f0 misses the transistors by more than 3 % at fast_hot, code 15, because Cy, the
       node-2 pole and the buffer response are not model parameters.
     - serious
     - The model (model/sylvect_vcii.va) takes ry, Cy, a Y-port pole and the bias current for each code,
       one pole on beta, alpha(f) as a second-order closed loop at the load, rx, Cx and rz, all fitted to
       the extracted core at each corner.
     - model bench (bench/model.tcl), row model_f0 at every corner: 1.27
       to 1.85 % in the CI run of 2026-12-24 (commit 8496d50), largest at slow_cold
   * - 4
     - The first tuning step has 10 % margin only, because IB and Iu came from separate mirror chains.
     - moderate
     - IB is 11 units of the DAC's own arrays (Y sink, node 1, X sink), so Iu/IB = 1/11 is a count.
     - tune bench, row tuning_step at every corner
   * - 5
     - Two mirrors to X made a VCII+, so the BP and LP signs disagreed.
     - moderate
     - One PMOS mirror from node 2 to X and an NMOS sink at X give Ix = -Iy.
     - tune bench prints the BP phase at f0 for codes 0 and 15; the current buffer block bench prints
       beta with its sign
   * - 6
     - The offset budget had no mean term, while unequal mirror drain voltages give a 7 to 10 mV mean.
     - moderate
     - Mirrors that feed X or Y keep lambda at or below 2 %/V, and the NMOS and PMOS unit currents come
       from one reference chain.
     - offset bench, row offset (30 samples at code 15); the tune bench prints the Z offset at codes 0 and
       15 at every corner
   * - 7
     - The startup bench could not report a failure, because a 50 us run ends inside the row's window.
     - moderate
     - Ramp of 10 us, then 100 us, with the final value from an operating point at full supply. A record
       that has not settled by its end reads as 100 us.
     - startup bench, row startup at every corner
   * - 8
     - CI time had no count.
     - moderate
     - Offset from one operating point a sample, one ngspice process for all 16 codes of the tune bench.
     - README records the time of the whole run and of one transient
   * - 9
     - ry is not VT/I. With a strong-inversion node-2 diode and a 0.45 um M2, RD/ro takes 7 % to 17 % and
       the span shrinks by about 4 %.
     - serious
     - Node-2 diode in weak inversion and a wide, 1 um long M2. RD/ro is still about 3.7 % at code 15
       (see the design notes).
     - tune bench, rows f0_code0, f0_code15, tuning_step and span; current buffer block bench prints ry
       for all 16 codes

Second review
-------------

Two more cases came from a second reading of the plan and the specification. Each was checked with the
shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Rows that the specification wants met on the extracted core (coverage, step, phase margin, BP THD)
       are judged on the schematic alone. About 1 pF of layout wiring at Y lengthens tau1 by some 5 % and
       moves f0 at code 15, slow_cold, by about 2.6 %, which is about the whole margin.
     - serious
     - The core is drawn (layout/sylvect_core.py) and every row of sylvect runs on the extracted core.
       A configuration of kind analog for sylvect_core adds DRC, LVS and f0_code15 on the extracted core.
     - ``signoff run signoff/sylvect_core.toml`` (DRC, LVS, f0_code15 at five corners) and
       ``signoff run signoff/sylvect.toml`` (every row, extracted)
   * - 11
     - The impedance of the AG source subtracts from ry, because the signal current returns to AG through
       R2 and M1 copies the AG movement to Y. A 200 Ohm AG source puts f0 at code 0, fast_hot, at
       1.469 MHz (tune bench with AG through 200 Ohm, against 1.412 MHz through 50 Ohm and 1.396 MHz from
       an ideal source), above the 1.45 MHz limit.
     - serious
     - The port table first limited the AG source to 50 Ohm, and a stiff source then failed coverage at
       slow_hot. The filter now holds about 40 Ohm of rppd (RAG) between the AG pin and the core, C2 and
       R2, and the benches drive AG through 10 Ohm. The datasheet states the AG source range that
       coverage allows.
     - every row bench (AG through 10 Ohm in the common bench fixture); conditions bench at fast_cold and
       slow_hot in ``make datasheet`` (2026-12-24, commit 33018a6): coverage holds for AG sources of 0 to 98 Ohm
       with nominal f0, and 0 to 67 Ohm with the mismatch term taken off

Review of the first landed circuit
----------------------------------

The landed schematic was run at 28 crossings of the specification's ranges, with a finer tune grid, and
then read again by a reviewer who ran mismatch at the coverage corners, capacitance added node by node,
load steps and code steps. Each case below was checked against the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The three first corners do not hold the worst f0. f0 falls with temperature at fixed passives, so
       code 0 is highest at ff, -40 C, bcs, 3.6 V (1.432 MHz) and code 15 lowest at ss, 85 C, wcs, 3.0 V
       (1.572 MHz), with margins of 1.2 % and 1.4 %.
     - serious
     - Two corners, slow_hot and fast_cold, added to the locked limits. Every row is met at all five
       corners on the schematic before the core was drawn.
     - every row at five corners, ``signoff run signoff/sylvect.toml``; crossings run (doc/crossings.rst)
       finds no crossing outside the two
   * - 13
     - Layout capacitance at Y and X eats the code-15 margin, since it adds to C1 and C2.
     - serious
     - Y and X are kept in their own rows and tracks, and C1 is re-centred on the extracted core.
     - rows f0_code0 and f0_code15 on the extracted core at five corners; extracted capacitance in the
       README
   * - 14
     - IREF accuracy is not stated; f0 moves as the square root of IREF.
     - moderate
     - No design change. The datasheet states the IREF accuracy, AG offset and AG source impedance that
       coverage allows.
     - conditions bench at fast_cold and slow_hot in ``make datasheet`` (2026-12-24, commit 33018a6):
       IREF error -2.5 to +2.9 % with the mismatch term taken off (-3.8 to +4.5 % nominal), AG offset
       of at least 100 mV either way
   * - 15
     - The BP phase at f0 carries 11 to 17 degrees of excess lag, so a model without the buffer pole and
       the node-2 pole misplaces f0.
     - moderate
     - The model takes alpha(f) and a pole on beta, and a pole on the Y port's channel current.
     - model bench prints the model's and the transistors' BP phase at f0 at codes 0 and 15 beside
       model_f0, at every corner: in the CI run of 2026-12-24 (commit
       8496d50) the model lags the transistors by 2.0 to 2.5 degrees
   * - 16
     - Mismatch breaks coverage at the corners: 3 sigma at fast_cold, code 0, takes about 1.9 % against a
       1.2 % margin.
     - serious
     - The references that all units share (IREF copy, PMOS and NMOS unit diodes and the copy between
       them) hold 16 units' area instead of 2, placed inside the unit arrays, and C1 is re-centred.
     - rows coverage_code0_mismatch and coverage_code15_mismatch (30 samples each); 200-sample runs
       by ``make mismatch200``, recorded in the design notes
   * - 17
     - Capacitance at node 2 lowers f0 at code 15 about twice as much as at Y, and shrinks the span.
     - serious
     - N2 joins M2's drains, M3, M4 and the node-2 switches in two adjacent rows, with its tracks kept
       away from Y. The extracted N2 capacitance is printed beside the estimate.
     - extracted rows at five corners; README
   * - 18
     - f0 follows the Z load, by about +0.23 % per 100 fF at slow_hot, code 15.
     - moderate
     - No design change. The datasheet states the Z load range over which coverage holds.
     - conditions bench at fast_cold and slow_hot in ``make datasheet`` (2026-12-24, commit 33018a6):
       Z load of at least 1.38 pF and 11.1 kOhm with the mismatch term taken off, up to at least 3 pF
       and 100 kOhm
   * - 19
     - A code change kicks the unit gate lines: NGATE rises 44 mV from code 0 to 15 and Z settles to
       1 mV in 4.5 us.
     - moderate
     - No decoupling capacitor was added: the code changes only when the tuning loop steps it, and a
       capacitor of the gate lines' own size would cost a large MIM area. The gate lines are now fed
       through long-channel resistors from the 16-unit diodes, which filters them at f0. The datasheet
       states the glitch and its settling, which that filter lengthens to about 23 us for 0 to 15.
     - code-step bench at tt and slow_cold in ``make datasheet`` (2026-12-24, commit 33018a6): 0 to 15
       gives -17.1 mV and settles to 1 mV in 23.1 us at tt (26.0 us at slow_cold); one LSB gives at
       most 8.2 mV and 1.04 us
   * - 20
     - AG sinks up to 24 uA at code 15 in the heat, more than the 20 uA the port table stated.
     - moderate
     - The port table states 25 uA.
     - the tune bench prints the AG sink current at code 15 at every corner (ag_sink_code15_ua)

Review of the built filter
--------------------------

The signed-off filter was run outside CI on the extracted core at 29 crossings, with AG, IREF, the
sources and the load moved, code steps, supply ramps and dips, and IREF held at zero. The plan for
power-down and for the whole-filter macro was then read once more. Each case below was checked against
the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Turning IREF off leaves the output stage driving Z. With the bias gone the first-stage node falls,
       the PMOS follower stays on and holds Z at 1.00 V (tt) to 1.46 V (fast_hot), and the AG source
       delivers 17 to 39 uA into the load while VDD draws only nanoamperes.
     - serious
     - A power-down detector (circuit/power_down.spice) senses IREF by a copy of it against a fixed
       leak and, while IREF is absent, closes a switch from the first-stage node to Z, so the follower
       sits at Vgs = 0 and Z is released to AG through its load. It costs the leak, 0.3 to 0.7 uA.
     - power_down bench at every corner, codes 0 and 15: rows powerdown_vdd, powerdown_ag, powerdown_z
       and wakeup. In the CI run of 2026-12-24 (commit ee29408) VDD draws 0.14 uA at most with IREF
       off, AG 0.053 uA, and Z sits within 0.35 mV of AG. The planted fault missing_detector_leak (the
       detector without its leak) fails wakeup there, 22.8 to 53.2 us
   * - 22
     - Pulling the follower's gate to VDD in power-down, as first planned, turns the input transistor on
       that node on backwards through the floating tail, and the mirror then sinks tens of uA from it.
     - serious
     - The detector ties the first-stage node to Z instead, which leaves every device of the buffer at
       Vgs = 0 with no junction forward biased.
     - power_down bench, row powerdown_vdd at every corner, fast_hot and fast_cold included: 0.14 uA
       at most in the CI run of 2026-12-24 (commit ee29408)
   * - 23
     - Wake-up and start-up at code 15 wait on the gate-line isolation. The PMOS unit gate line drifts
       with IREF off, or lags the supply ramp, and returns through its isolation channel (about 6 us);
       at code 15 its error shows at X as 15 units' current in R2. Start-up at code 15 read 52.7 us at
       slow_hot, over the 50 us limit, and the startup bench ran code 0 alone.
     - serious
     - The detector also shorts both isolation channels while IREF is absent and for 12 to 17 us after
       it returns (HOLD), longer than a 10 us supply ramp, so the lines settle on their diodes. The
       channels stay in place in operation, so f0 is unchanged. The startup bench runs codes 0 and 15.
     - startup bench (row startup, worse of codes 0 and 15) and power_down bench (row wakeup) at every
       corner: in the CI run of 2026-12-24 (commit ee29408) start-up reads 1.31 us and wake-up 3.46 us
       at most, both at slow_hot
   * - 24
     - A documented make target fails on a fresh clone: ``make tune`` needs the GDS that ``make layout``
       writes.
     - moderate
     - Every target that simulates or reads a built file builds it first.
     - each target of the README tried on a fresh clone with the present Makefile: layout, tune,
       rules, model and layout-png run to the end; crossings, datasheet, mismatch200 and sensitivity
       were stopped once past their build step; sweeps ran to the end
   * - 25
     - No run shows a circuit fault moving a figure of the model. The DAC fault fails the transistor row
       tuning_step, but nothing reads the model fitted to the faulty core.
     - moderate
     - The model bench prints the model's own largest step and its reversals, held by the rows
       model_tuning_step and model_tuning_monotonic at tt.
     - model bench; fault extra_y_msb_unit_model (the same patch as extra_y_msb_unit) fails
       model_tuning_step, 5.71 % at tt in the CI run of 2026-12-24 (commit ee29408)
   * - 26
     - CI leaves little room for the macro. The filter bench spends about 330 s of CPU a corner.
     - moderate
     - The filter bench is shortened, with its figures checked before and after, and the startup,
       power-down, THD and tune benches are cheapened with their figures checked against the run
       before (design notes).
     - CI time of a clean-clone run in the README: 1180 s (commit bc685af), with the macro, and 1463 s
       (commit 3ba81a7) with the wake-up response bench as well
   * - 27
     - A wire resistance shared by M1's source and the C2 and R2 return moves f0 unseen, since extraction
       is capacitance only.
     - moderate
     - The AG return of the macro is a star at RAG's inner pad (AGI): the core's AG trunk, R2's bottom
       end and C2's bottom plate each have a wire of their own (layout/sylvect.py, AGI star). The
       datasheet states the AG source impedance that coverage allows.
     - the macro's LVS and f0 at code 15 at five corners (``signoff run signoff/sylvect_macro.toml``)
       and every row on the extracted macro, in the CI run of 2026-12-24 (commit bc685af); the AG
       source range from the conditions bench in ``make datasheet`` of 2026-12-24 22:33 UTC (commit
       81d7c31)
   * - 28
     - A receiver's router may cross C1, C2, Y or X, since a LEF written from drawn metal alone leaves
       the upper metals over the capacitors open.
     - moderate
     - ``make lef`` obstructs Metal1 to TopMetal2 over the whole macro but the pins (layout/lef.tcl).
       The datasheet states the capacitance allowed on IIN and on Z.
     - the macro's LEF check in the CI run of 2026-12-24 (commit bc685af): no metal outside a PIN or
       OBS, 11 pins, 347.52 by 360.11 um; the IIN and Z load sweeps of the conditions bench in ``make
       datasheet`` of 2026-12-24 22:33 UTC (commit 81d7c31)
   * - 29
     - A fault could simulate a stale macro once the benches run the extracted macro and a fault's build
       draws only the core.
     - moderate
     - ``make layout`` draws the core and then the macro from the core's GDS, and every fault's build
       runs it.
     - the faults of ``signoff run signoff/sylvect.toml`` in the CI run of 2026-12-24 (commit bc685af),
       each built by ``make layout``: extra_y_msb_unit caught by tuning_step in the tune bench and
       missing_detector_leak by wakeup in the power-down bench, both on the extracted macro, and
       short_compensation_cap by phase_margin in the loop bench, on the extracted core; and the macro's
       own fault, the ZSENSE tie left out, caught by its LVS
   * - 30
     - The wake-up row reads Z's DC level, not f0. At code 15 the phase of a tone at f0 sits a quarter
       of a degree off while HOLD is asserted, and HOLD's release moves it by about half a degree, so
       the response is back well after the 3.46 us stated. The settling measure of the power-down deck
       rests on no crossing when Z never leaves 1 mV.
     - moderate
     - The wake_response bench reads a 20 mVpp tone at f0 through IREF's return, from IREF off at the
       operating point, and through the supply ramp, at codes 0 and 15, against its final response.
       The own rows wakeup_response (at most 20 us) and startup_response (at most 50 us) hold it beside
       the DC rows. Every measure of the bench is checked before its value is used, and the power-down
       and startup decks preset their crossing.
     - wake_response bench at every corner in the CI run of 2026-12-25 (commit 3ba81a7): wake-up by the
       tone 17.5 us at most (code 15, slow_cold), start-up 9.25 us at most (code 15, slow_cold)
   * - 39
     - Read against the AG pin, not the AG source, coverage at code 0, fast_cold, fails inside the
       stated AG source range.
     - moderate
     - No design change. The datasheet names the reading.
     - not benched (AC hand runs, extracted macro)

Review of the frequency-locked loop's plan
------------------------------------------

The plan for the loop was read for failures at limits, errors and mode changes and against its
budgets, with the extracted core run outside CI: a tone at f0 through power-down and a supply ramp,
IREF returning over 50 us and falling over 200 us, and an AC run of candidate observables at five
corners and codes 0, 4, 8, 12 and 15. Finding 30 above came from the same reading. The loop is now built
at the typical corner, and each row below names what covers it there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - A slowly returning IREF ends HOLD early: with IREF rising over 50 us, HOLD falls before the ramp
       ends and Z settles up to about 29 us after it, against a wake-up row measured with a 1 us return.
     - moderate
     - The datasheet states the IREF rise time for which the wake-up figures hold, and the loop waits
       on its own READY.
     - wake_response bench, a third case with IREF returning over 50 us at code 15, own row
       wakeup_slow_iref (at most 30 us from the end of the ramp) at every corner: in the CI run of 2026-12-25 (commit b41c3fc) 5.0 to 21.5 us, the most at slow_hot; the datasheet states that the wake-up figures hold for a 1 us return
   * - 32
     - A phase-based loop would lock 7 to 32 % off f0, since the node-2 pole and the buffer add phase at
       a slope of 0.34 degrees per 1 % of f0.
     - serious
     - The loop balances the BP magnitude at f_T/sqrt(2) against sqrt(2) f_T.
     - decision_noise bench: the balance lies 0.16 to 0.41 % (CI run of commit b41c3fc) below f0 at codes 0, 8 and 15 (AC of the
       extracted macro, tt); balance benches at codes 0, 8 and 15 on the schematic, outside CI (commit b63a9ca): both sides of f0 decide the same way at every code, not met (design notes; signoff/pending)
   * - 33
     - A fixed error in the stimulus pulses moves the lock by 0.19 % of the ratio per ns, with shifter
       delays that differ by edge, corner and DVDD.
     - serious
     - Every steering line is retimed at 3.3 V on the same edge of the shifted clock, with
       complementary make-before-break steering.
     - stimulus bench, own row stimulus_ratio (f2/f1 fundamentals 2 within 0.04 %) at DVDD 1.08, 1.2 and
       1.32 V, worse of codes 0 and 15, tt: 0.0077 % in the CI run of commit b69ae4a
   * - 34
     - A DC-coupled square-law detector leaves a common term 50 to 150 times the signal, and windows of
       other than whole periods of f1 leave the cross term.
     - serious
     - Z is AC-coupled (released at each reset) into a Gilbert cell with the tone on both ports; a
       fully differential integrator chopped at input and output; windows of whole periods of f1.
     - detector bench, own row detector_balance (equal tones at f1 and f2 with +-20 mV at Z within 0.1 %
       of power) at tt: 0.079 % in the CI run of commit b41c3fc
   * - 35
     - The lock budget did not close: one 10 us decision carries 0.5 to 2.2 % of f0 in sigma, and
       compression does not cancel between f1 and f2.
     - serious
     - Sources scaled with the code as the Y sink; four short decisions, then one long decision between
       k and k + 1 whose 3 sigma is at most 0.3 % of f0; the budget term by term.
     - decision_noise bench, own row decision_sigma at tt: 0.29 % with 20-period windows and 40 pairs, in the CI run of commit b41c3fc; fll_logic bench, rows
       logic_failures and logic_lock_error with the comparator model's noise: no failure in 112 cases and 2.29 % at worst, in the CI run of commit b69ae4a
   * - 36
     - HOLD is a fail-unsafe guard for CAL: CAL raised with IREF is lost, a dead filter reads ready, a
       slow IREF releases the search early, and an abort leaves a trial code.
     - serious
     - CAL latched, DONE falling at CAL and rising only on a completed lock; READY made at 3.3 V from
       IREF present and VDD good and read low without VDD; the first window 30 us after READY; READY
       falling aborts and restores the code held before CAL.
     - fll_logic bench (CAL with READY low, READY falling in a short and in the last decision, RSTN);
       lock bench with CAL raised with IREF's return, outside CI: not run, since a lock on transistors takes about 2.5 hours of CPU and the balance decisions go one way (signoff/pending); READY's supply threshold: ready bench, own row ready_supply_threshold at every corner
   * - 37
     - The stimulus has no off state of its own: a stopped clock, a DVDD ramp or an absent DVDD can leave
       a source on, 1 to 2 uA into Y.
     - serious
     - EN is a 3.3 V pin; the stimulus, the detector's bias and the select's latch act only while EN,
       the shifted active level (low without DVDD) and a clock-present one-shot hold; RSTN resets the
       logic.
     - idle bench, own rows idle_vdd, idle_no_dvdd, idle_clock_stopped and idle_clock_stopped_code at
       tt: 0.008 uA, 1.65 pA, 1.65 pA and no change, in the CI run of commit b69ae4a; the logic parks its
       code lines low after a lock (logic testbench), and the idle current after a lock is not read on
       transistors (signoff/pending)
   * - 38
     - The search wraps at the top of the code range: at k = 15 a 4-bit k + 1 is code 0.
     - serious
     - At k = 15 the last decision is skipped and code 15 kept.
     - fll_logic bench, targets beyond both ends of the range
