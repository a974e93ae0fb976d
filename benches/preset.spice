* Filter preset for the benches that start locked
* Both capacitors start at the corner's lock voltage plus what the filter discharge takes
* while en is low, from the loop bench's lock voltages at tt, ss_cold and ff_hot. The
* coarse run of every bench that starts locked settles from here, and its measured run
* starts from what the coarse run found.
.param vpreset = {vdd < 1.1 ? 0.372 : (vdd > 1.3 ? 0.320 : 0.307)}
* The kit's cap_cmim holds its plate behind 55 mohm on an inner node 1, which a run from
* power-up must preset too.
.ic v(xdut.vctrl)={vpreset} v(xdut.xlpf.mid)={vpreset} v(xdut.xlpf.xc1.1)={vpreset} v(xdut.xlpf.xc2.1)={vpreset}
