DATOR 2 ns en pulse while locked, code 64
* start at ss_cold, ff_hot and tt, from the sweep bench's coarse runs before the tap drivers
.param vpreset = {vdd < 1.1 ? 0.3740 : (vdd > 1.3 ? 0.3220 : 0.3084)}
.param ref_shift_table = {vdd < 1.1 ? 0.707n : (vdd > 1.3 ? 0.668n : 0.635n)}
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/enpulse.spice
* gear integration against timestep failures
.option method=gear

* both filter capacitors preset near their locked voltage for this corner
.include $ROOT/benches/preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.hold) v(en_buf)
tran 50p 756n uic
wrdata waves.txt v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.hold) v(en_buf)
.endc
.end
