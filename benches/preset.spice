* Filter preset for the benches that start locked
* A d_cosim run cannot restart Icarus, so no coarse run can share the deck. Both
* capacitors start at the corner's lock voltage, read from earlier whole-circuit runs
* at tt and ff_hot and from the ring and bias sweep at ss_cold. The benches settle
* from there and fail if the loop is not locked in their measured window.
.param vpreset = {vdd < 1.1 ? 0.47 : (vdd > 1.3 ? 0.352 : 0.309)}
* The kit's cap_cmim holds its plate behind 55 mohm on an inner node 1, which a run from
* power-up must preset too.
.ic v(xdut.vctrl)={vpreset} v(xdut.xlpf.mid)={vpreset} v(xdut.xlpf.xc1.1)={vpreset} v(xdut.xlpf.xc2.1)={vpreset}
