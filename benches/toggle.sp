DATOR first pulse after output-enable toggles, code 100
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/toggle.spice
* gear integration against timestep failures, and a 1 Gohm shunt on every node so that the
* operating point of every mismatch sample converges (it draws 0.3 nA from the filter)
.option method=gear rshunt=1e9

* both filter capacitors preset near their locked voltage for this corner
.include $ROOT/benches/preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl)
tran 50p 968n
wrdata waves.txt v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl)
.endc
.end
