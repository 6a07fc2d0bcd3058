Sylvect tune bench: BP f0 at every code
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
save z ag agsrc
shell rm -f f0.txt offset.txt

* BP PEAK PER CODE
* The operating point is printed at codes 0 and 15 only, since each op costs as much as the AC sweep.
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
