DATOR analog power, code 64
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/power.spice
* gear integration against timestep failures
.option method=gear

* both filter capacitors preset near their locked voltage for this corner
.include $ROOT/benches/preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl) v(vdda) i(vsupa)
tran 50p 648n uic
wrdata waves.txt v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl) v(vdda) i(vsupa)
.endc
.end
