DATOR lock from a discharged loop filter
.include $ROOT/netlist/dator.spice
.include $ROOT/netlist/lapctl.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/stim/lock.spice
.option method=gear

* filter discharged
.ic v(xdut.vctrl)=0 v(xdut.xlpf.mid)=0

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(xdut.b0) v(xdut.vctrl) v(en_buf) v(xdut.xcp.vr)
tran 50p 3100n
let iref = v(xdut.xcp.vr) / REF_OHMS
wrdata waves.txt v(ref) v(xdut.b0) v(xdut.vctrl) v(en_buf) iref
.endc
.end
