* Filter preset for the benches that start locked
* vsearch is the vctrl of a 10 ns period of ring and bias alone, which the bench finds at
* its own corner and seed before this file is read. The whole circuit locks a few
* millivolts away from it, and the filter discharge takes 7 to 10 mV while en is low, so
* both capacitors start at vsearch plus the corner's offset below. Each offset is the
* locked filter voltage plus the discharge, less vsearch, from the coarse runs of the
* sweep bench at that corner, which then ran within 3 ps a period of 10 ns after the
* release.
.param preset_offset = {vdd < 1.1 ? 0.0073 : (vdd > 1.3 ? 0.0165 : 0.0055)}
.param vpreset = {vsearch + preset_offset}
* The kit's cap_cmim holds its plate behind 55 mohm on an inner node 1, which a run from
* power-up must preset too.
.ic v(xdut.vctrl)={vpreset} v(xdut.xlpf.mid)={vpreset} v(xdut.xlpf.xc1.1)={vpreset} v(xdut.xlpf.xc2.1)={vpreset}
