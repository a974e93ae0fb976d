* Filter preset for the benches that start locked
* Both capacitors start at the corner's lock voltage plus what the filter discharge takes
* while en is low (8 to 9 mV), from the coarse runs of the sweep bench at ss_cold and tt,
* which then ran within 3 ps a period of 10 ns after the release, and at ff_hot from the
* model bench's coarse runs with the tight XSPICE step control, which locks 2.5 mV lower
* there. A mismatch sample locks up to 25 mV away and finds its own voltage in further
* coarse runs.
.param vpreset = {vdd < 1.1 ? 0.3740 : (vdd > 1.3 ? 0.3187 : 0.3084)}
* The kit's cap_cmim holds its plate behind 55 mohm on an inner node 1, which a run from
* power-up must preset too.
.ic v(xdut.vctrl)={vpreset} v(xdut.xlpf.mid)={vpreset} v(xdut.xlpf.xc1.1)={vpreset} v(xdut.xlpf.xc2.1)={vpreset}
