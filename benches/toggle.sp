DATOR first pulse after output-enable toggles, code 100
* start at ss_cold, ff_hot and tt, from coarse runs after which this bench's measured
* run with trtol 1 was locked: run E at ss_cold and tt, run V2 at ff_hot
.param vpreset = {vdd < 1.1 ? 0.3733 : (vdd > 1.3 ? 0.3187 : 0.3077)}
.param ref_shift_table = {vdd < 1.1 ? 0.7935n : (vdd > 1.3 ? 0.6836n : 0.6591n)}
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/toggle.spice
* gear integration against timestep failures
.option method=gear

* both filter capacitors preset near their locked voltage for this corner
.include $ROOT/benches/preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl)
tran 50p 808n uic
wrdata waves.txt v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl)
.endc
.end
