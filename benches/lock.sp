DATOR lock from a discharged loop filter
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/lock.spice
* gear integration against timestep failures
* Restore trtol 7 beside the co-simulated logic, which halves the run. The lock time
* moved by 0.010 us with it at tt, a tenth of the margin being 0.081 us (design notes,
* Simulator settings).
.option method=gear xtrtol=7

* filter discharged
.ic v(xdut.vctrl)=0 v(xdut.xlpf.mid)=0 v(xdut.xlpf.xc1.1)=0 v(xdut.xlpf.xc2.1)=0

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(xdut.b0) v(xdut.vctrl) v(en_buf) v(xdut.xcp.vr)
tran 50p 2200n uic
* reference current through the nominal 157.6 kohm rppd of the pump
let iref = v(xdut.xcp.vr) / 157.6e3
wrdata waves.txt v(ref) v(xdut.b0) v(xdut.vctrl) v(en_buf) iref
.endc
.end
