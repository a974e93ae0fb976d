* Filter preset for the benches that start locked
* Both capacitors start at the deck's vpreset, the corner's lock voltage plus what the
* filter discharges while en is low (8 to 9 mV). A mismatch sample locks up to 25 mV away
* and finds its own voltage in further coarse runs.
* The kit's cap_cmim holds its plate behind 55 mohm on an inner node 1, which a run from
* power-up must preset too.
.ic v(xdut.vctrl)={vpreset} v(xdut.xlpf.mid)={vpreset} v(xdut.xlpf.xc1.1)={vpreset} v(xdut.xlpf.xc2.1)={vpreset}
