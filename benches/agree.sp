DATOR pulse width at code 64, against the model
* start at ss_cold, ff_hot and tt, from coarse runs after which this bench's measured
* run with trtol 1 was locked: run V3 at ss_cold, run V2 at ff_hot and run E at tt
.param vpreset = {vdd < 1.1 ? 0.3718 : (vdd > 1.3 ? 0.3187 : 0.3076)}
.param ref_shift_table = {vdd < 1.1 ? 0.7488n : (vdd > 1.3 ? 0.6873n : 0.6669n)}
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
