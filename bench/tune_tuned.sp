Sylvect tune bench on sylvect_tuned: BP f0 at every code with the loop idle in place
.include $ROOT/circuit/filter.spice
.include $ROOT/circuit/tuned.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fll_fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z dvdd 0 clk rstn cal en done sylvect_tuned

* The loop idles after reset with EN low, so the code pins set the code through the select, and its
* stimulus switches at IIN and detector input at Z load the filter as in use.
.model sylvect_fll_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sylvect_fll"]
.param enable=0

* The loop's held nodes (coupling capacitors between resets, latches) have no DC path, so every node
* gets 1 TOhm to ground for the operating point to exist.
.option rshunt=1e12

.control
save z ag agsrc
shell rm -f f0.txt offset.txt

* BP PEAK PER CODE
let code = 0
while code < 16
  alterparam code = $&code
  alterparam vin_ac = 1
  reset
  save z ag agsrc
  let ends = (code eq 0) + (code eq 15)
  if ends gt 0
    op
    let offset_mv = (v(z)-v(ag))*1e3
    echo "$&code $&offset_mv" >> offset.txt
    if code eq 15
      * current out of the AG pin, into the AG source and the load
      let ag_sink_ua = 1e6*((v(ag)-v(agsrc))/@rag[resistance] + (v(ag)-v(z))/@rload[resistance])
      set ag_sink = $&ag_sink_ua
    end
  end
  ac dec 100 295.12k 10meg
  let slope = deriv(vdb(z))
  meas ac f0 when slope=0
  let phase = 180/pi*cph(v(z))
  meas ac phase_f0 find phase at=$&f0
  echo "$&code $&f0 $&phase_f0" >> f0.txt
  let code = code + 1
end
echo "ag_sink_code15_ua = $ag_sink"
.endc
.end
