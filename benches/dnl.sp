DATOR DNL across the first lap boundary, codes 16 to 50
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/dnl.spice
* gear integration against timestep failures
.option method=gear

* both filter capacitors preset near their locked voltage for this corner
.include $ROOT/benches/preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl)
tran 50p 1728n uic
wrdata waves.txt v(pulse) v(frame) v(ref) v(xdut.b0) v(xdut.vctrl)
.endc
.end
