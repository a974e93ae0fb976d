DATOR analog power, code 64
* start at ss_cold, ff_hot and tt, from the coarse runs of run E with trtol 7, as this
* bench runs (the sweep's at ss_cold and ff_hot)
.param vpreset = {vdd < 1.1 ? 0.3733 : (vdd > 1.3 ? 0.3212 : 0.3076)}
.param ref_shift_table = {vdd < 1.1 ? 0.7946n : (vdd > 1.3 ? 0.7009n : 0.6669n)}
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/power.spice
* gear integration against timestep failures
* Restore trtol 7 beside the co-simulated logic, which halves the run. The power moved
* by 1.7 uW with it at tt, a tenth of the margin being 4.1 uW (design notes, Simulator
* settings).
.option method=gear xtrtol=7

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
