Sylvect balance bench at code 0: one decision of the loop with the target 1 % from f0, below it (side = -1) or above it (side = 1)
.include $ROOT/circuit/filter.spice
.include $ROOT/circuit/tuned.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fll_fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z dvdd 0 clk rstn cal en done sylvect_tuned

* Decisions back to back at code 0 from the loop's own phase counter and sequencer, with windows of
* 2 periods of f1, since a bench has no noise. f0_expected is code 0's f0 on the schematic at tt.
.model sylvect_fll_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fll_fixed_0"]
.param side=1 code=0 f0_expected=1.2220meg
Vside sidenode 0 dc {side}
.include $ROOT/bench/balance.spice
.end
