Crossings run
=============

The five locked corners (tt, slow_cold, fast_hot, slow_hot and fast_cold) pair each transistor corner
with one set of passives, one temperature and one supply end. The specification asks that each block's shortest bench also runs once at the
crossings of its ranges that those corners leave out. We run the three block benches (dac_block,
current_buffer_block and voltage_buffer_block) and the tune bench, because f0 coverage is the tightest
budget in the design. Supply runs from 3.0 to 3.6 V and temperature from -40 to 85 C, with AG at VDD/2.
The block benches simulate their blocks' schematics. The tune bench simulates the whole filter with the
drawn core extracted, as the sign-off does, so its figures are extracted.

The run is kept outside CI. Its configuration is crossings/sylvect_crossings.toml, with the same
benches, schematic and ngspice options as the sign-off configuration and the crossings as its corners.
It holds no row and does not include the locked limits.

Running it
----------

``make crossings`` runs ``signoff sim crossings/sylvect_crossings.toml BENCH --corner C --out
build/crossings/C/BENCH`` for every bench and crossing, four at a time. Each run leaves the following in
build/crossings/C/:

- BENCH.log, the console output of signoff sim
- BENCH.txt, every figure that the deck and its post script printed
- BENCH.failed in place of BENCH.txt when the run stopped or printed nothing

crossings/table.tcl then writes crossings/table.rst from these files and takes the limits from the
locked limits of the specification. The tables below are that file, so they change only when the
target is run again. The target fails when a run fails or a figure in the tables is missing.

Crossings
---------

- ss transistors with bcs passives in the cold and ff transistors with wcs passives in the heat, at
  both supply ends
- ss with bcs in the heat and ff with wcs in the cold, to finish the transistor and passive pairs
- fast_hot at 3.0 V (ff_hot_bcs_3v0). We keep its bcs passives, which hold f0 high, so the crossing
  differs from fast_hot in the supply alone. ff_hot_wcs_3v0 covers the same transistors with wcs passives.
- slow_hot at 3.6 V and fast_cold at 3.0 V
- typical passives with ss and ff transistors at both temperature ends
- tt transistors at 3.0 and 3.6 V at both temperature ends

Typical passives are corners with no res, cap or hbt key, which signoff loads as the kit's res_typ,
cap_typ and hbt_typ.

Figures
-------

The block figures are those that show each block doing its job:

- DAC unit count error: the largest error of any array output against its count of units, taken on the
  X sink's unit, over the 16 codes
- Iu error: the unit current against 0.73 uA x T/300.15 K
- node 1 margin: VDD less the node 1 voltage at code 15 in the current buffer bench, less the drop that
  the node 1 array needs in the DAC bench to keep 99 % of its current
- ry(0)/ry(15), beta at code 15 (at 100 kHz) and the X offset at code 15, from the current buffer bench,
  whose DAC arrays, R2, C2 and C1 are ideal stand-ins
- phase margin, crossover and offset of the voltage buffer alone, driven from an ideal 10 kOhm and 27 pF
  X network into the 2 pF and 20 kOhm load

The phase margin row of the specification is judged on the loop bench with the whole filter, and the
block bench stands in for it here. The span is a stretch row stated at the typical corner only, so it is
printed and not judged at the crossings.

.. include:: ../crossings/table.rst

Findings
--------

In the run of 2026-12-24 (07:22 UTC, commit 28649d0, with RAG in the filter and C1 at 56.75 um squares)
every run completed and every figure meets its limit. No block stops working at any crossing.

- **Coverage.** The crossings lie inside the two locked corners that hold the ends of the tuning range.
  The highest f0 at code 0 is 1.4122 MHz at ff_cold_bcs_3v0 and the lowest at code 15 is 1.5872 MHz at
  ss_hot_wcs_3v6. In the CI run of the same circuit (commit 8496d50) the tune bench read 1.4187 MHz at
  code 0, fast_cold, and 1.5826 MHz at code 15, slow_hot, both further out. The transistors move f0 by
  1 % at most and the supply by about 0.5 %, so the passives and the temperature set the ends, as the
  locked corners assume.
- **Tuning step.** The largest step is 4.30 % at ff_cold_wcs_3v6. It stays near the 4.45 % that the unit
  count gives, and the DAC count error stays below 0.8 %, so Iu/IB holds at every crossing.
- **Phase margin.** The bcs crossings read the lowest margins, near 60 degrees, because the MIM
  compensation capacitor is smallest there and the crossover moves up to about 10 MHz. The typical and
  wcs crossings read 62 to 65 degrees.
- **Node 1 headroom.** The margin is smallest at 3.0 V and -40 C with ss transistors (0.41 V), the
  case the headroom budget names as the tightest.
- **Passive keys.** The DAC and current buffer benches contain no kit passives, so their figures repeat
  in crossings that differ only in passives.
- **Linearity.** The current buffer's HD2 at code 0 reads 3.8 % at -40 C against 2.5 % at 85 C. It has
  no limit of its own. BP THD at Z is the row, and CI runs it at slow_cold and fast_cold, both at -40 C.

Not run
-------

- The row benches other than tune (match, offset, loop, startup, thd_bp, thd_lp, power and filter)
- Mismatch, since every run here is the nominal sample
- The block benches on the extracted core, since signoff extracts sylvect_core as a whole
- IREF error, AG source impedance and Z load, which move f0 as well but are outside the corners; the
  conditions bench of ``make datasheet`` sweeps them at fast_cold and slow_hot (see the datasheet)
