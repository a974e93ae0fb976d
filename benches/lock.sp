DATOR lock from a discharged loop filter
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/lock.spice
* gear integration against timestep failures, and a 1 Gohm shunt on every node so that the
* operating point of every mismatch sample converges (it draws 0.3 nA from the filter)
.option method=gear rshunt=1e9

* filter discharged
.ic v(xdut.vctrl)=0 v(xdut.xlpf.mid)=0

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(xdut.b0) v(xdut.vctrl) v(en_buf) v(xdut.xcp.vr)
tran 50p 2600n
* reference current through the nominal 157.6 kohm rppd of the pump
let iref = v(xdut.xcp.vr) / 157.6e3
wrdata waves.txt v(ref) v(xdut.b0) v(xdut.vctrl) v(en_buf) iref
.endc
.end
