* Filter preset for the benches that start locked
* A d_cosim run cannot restart Icarus, so no coarse run can share the deck. Both
* capacitors start at the lock voltage that the ring and bias sweep gives for the
* corner's supply, and the benches settle from there and fail if the loop is not
* locked in their measured window.
.param vpreset = {vdd < 1.1 ? 0.41 : (vdd > 1.3 ? 0.324 : 0.284)}
.ic v(xdut.vctrl)={vpreset} v(xdut.xlpf.mid)={vpreset}
