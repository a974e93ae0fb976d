DATOR pulse width at code 64, against the model
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/agree.spice
* gear integration against timestep failures
.option method=gear

* both filter capacitors preset near their locked voltage for this corner
.include $ROOT/benches/preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(frame) v(ref) v(xdut.b0)
tran 50p 407.5n uic
wrdata waves.txt v(pulse) v(frame) v(ref) v(xdut.b0)
.endc
.end
