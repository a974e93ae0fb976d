DATOR analog power, code 64
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/power.spice
* gear integration against timestep failures, and a 1 Gohm shunt on every node so that the
* operating point of every mismatch sample converges (it draws 0.3 nA from the filter)
.option method=gear rshunt=1e9

* both filter capacitors preset near their locked voltage for this corner
.include $ROOT/benches/preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl) v(vdda) i(vsupa)
tran 50p 808n
wrdata waves.txt v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl) v(vdda) i(vsupa)
.endc
.end
