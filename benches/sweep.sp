DATOR transfer sweep, codes 0 to 127
* start at ss_cold, ff_hot and tt, from coarse runs after which this bench's measured
* run with trtol 1 was locked: run E at ss_cold and tt, run V2 at ff_hot
.param vpreset = {vdd < 1.1 ? 0.3733 : (vdd > 1.3 ? 0.3186 : 0.3076)}
.param ref_shift_table = {vdd < 1.1 ? 0.7946n : (vdd > 1.3 ? 0.6946n : 0.6650n)}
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
