# Tap mux schematic
import pathlib
import sys

from sheet import Schematic, symbol

OUT = sys.argv[1] if len(sys.argv) > 1 else str(pathlib.Path(__file__).resolve().parent.parent)

# Sizes
TAP_N, TAP_P = 0.5, 1.0
GROUP_N, GROUP_P = 0.5, 1.0
SEL_N, SEL_P = 0.3, 0.6
BUF_N, BUF_P = 0.5, 1.1
BUF1_N, BUF1_P = 0.5, 0.85


sch = Schematic()

# Ports
ports = [("iopin", "vdda"), ("iopin", "vss"), ("ipin", "a[32:0]"),
         ("ipin", "sel_hi[5:0]"), ("ipin", "sel_lo[5:0]"), ("opin", "mout")]
for index, (kind, net) in enumerate(ports):
    sch.port(kind, -400, index * 40, net)

# Tap transmission gates, one column per group
sch.text(0, -200, "Tap TGs: group g = k div 6 on sel_hi[g], index i = k mod 6 on sel_lo[i]", 0.3)
sch.text(0, -160, "Slots 33 to 35 are dummies tied to vss, so group 5 carries the same junction load as the others", 0.2)
for group in range(6):
    x0 = group * 500
    for index in range(6):
        slot = group * 6 + index
        tap = f"a[{slot}]" if slot < 33 else "vss"
        y0 = index * 200
        note = f"{TAP_N}/{TAP_P} um, sized with the buffer threshold for equal rise and fall at every corner" if slot == 0 else None
        sch.mos("nmos", f"MTN{slot}", x0, y0, tap, f"sel_lo[{index}]", f"group{group}", TAP_N, note=note)
        sch.mos("pmos", f"MTP{slot}", x0 + 200, y0, tap, f"sel_lo_b[{index}]", f"group{group}", TAP_P)

# Group transmission gates
y0 = 1400
sch.text(0, y0 - 80, "Group TGs onto the tree node", 0.3)
for group in range(6):
    x0 = group * 500
    note = "same size as the tap TGs so both levels of the tree see equal RC" if group == 0 else None
    sch.mos("nmos", f"MGN{group}", x0, y0, f"group{group}", f"sel_hi[{group}]", "tree", GROUP_N, note=note)
    sch.mos("pmos", f"MGP{group}", x0 + 200, y0, f"group{group}", f"sel_hi_b[{group}]", "tree", GROUP_P)

# Select complements
y0 = 1700
sch.text(0, y0 - 80, "Select complements for the PMOS gates. The NMOS gates take the select lines directly", 0.3)
for index, line in enumerate([f"sel_lo[{i}]" for i in range(6)] + [f"sel_hi[{g}]" for g in range(6)]):
    x0 = index * 250
    inverted = line.replace("[", "_b[")
    note = "minimum size, static between frames" if index == 0 else None
    sch.mos("pmos", f"MSP{index}", x0, y0, "vdda", line, inverted, SEL_P, note=note)
    sch.mos("nmos", f"MSN{index}", x0, y0 + 100, inverted, line, "vss", SEL_N)

# Output buffer
y0 = 2000
sch.text(0, y0 - 80, "Output buffer, two inverters", 0.3)
for index, (source, dest) in enumerate([("tree", "buffer"), ("buffer", "mout")]):
    x0 = index * 300
    wn, wp = (BUF1_N, BUF1_P) if index == 0 else (BUF_N, BUF_P)
    note = {0: "threshold set low to centre the slow tree edge, rise and fall within 3 ps", 1: "unit stage, loaded by the pulser input stage"}[index]
    sch.mos("pmos", f"MBP{index}", x0, y0, "vdda", source, dest, wp, note=note)
    sch.mos("nmos", f"MBN{index}", x0, y0 + 100, dest, source, "vss", wn)

sch.write(f"{OUT}/mux.sch")
symbol(f"{OUT}/mux.sym",
       [("vdda", "inout"), ("vss", "inout"), ("a[32:0]", "in"), ("sel_hi[5:0]", "in"), ("sel_lo[5:0]", "in")],
       [("mout", "out")], "mux")
