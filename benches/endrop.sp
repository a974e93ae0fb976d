DATOR en falling while a pulse is open, code 100
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/endrop.spice
* gear integration against timestep failures
.option method=gear

* both filter capacitors preset near their locked voltage for this corner
.include $ROOT/benches/preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.hold) v(en_buf)
tran 50p 302n uic
wrdata waves.txt v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.hold) v(en_buf)
.endc
.end
