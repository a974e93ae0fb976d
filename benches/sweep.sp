DATOR transfer sweep, codes 0 to 127
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/sweep.spice
* gear integration against timestep failures
.option method=gear

* both filter capacitors preset near their locked voltage for this corner
.include $ROOT/benches/preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl) v(xdut.up) v(xdut.dn)
tran 50p 1168n uic
wrdata waves.txt v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl) v(xdut.up) v(xdut.dn)
.endc
.end
