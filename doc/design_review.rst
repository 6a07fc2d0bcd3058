Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the
plan and worked concrete cases through it by hand. A second review of the plan added two cases later.
Every fix below is in the circuit or the benches, and no limit was eased. The last column names the
bench or run in this project that covers the case. Rows are run by ``signoff run signoff/sylvect.toml``
at tt, slow_cold and fast_hot unless the row says otherwise.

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
     - The model is to take Cy per code, one pole on beta and alpha(f). The block bench already shows that
       Cy changes with the code, so a single Cy would not do.
     - not built yet: model row, listed in signoff/pending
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
     - A configuration of kind analog for sylvect_core runs tune, loop and thd_bp with the extracted core
       inside the filter against the same limits. It comes with the drawn core. The sign-off already reports
       every row as met on the schematic only.
     - not built yet: listed in signoff/pending
   * - 11
     - The impedance of the AG source subtracts from ry, because the signal current returns to AG through
       R2 and M1 copies the AG movement to Y. A 200 Ohm AG source puts f0 at code 0, fast_hot, at
       1.469 MHz (tune bench with AG through 200 Ohm, against 1.412 MHz through 50 Ohm and 1.396 MHz from
       an ideal source), above the 1.45 MHz limit.
     - serious
     - The port table limits the AG source impedance to 50 Ohm up to 10 MHz, and every whole-filter bench
       drives AG through 50 Ohm.
     - every row bench (AG through 50 Ohm in the common bench fixture); rows f0_code0 and f0_code15
