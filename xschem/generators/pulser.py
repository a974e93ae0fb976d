# Pulser schematic
import pathlib
import sys

from sheet import Schematic, symbol

OUT = sys.argv[1] if len(sys.argv) > 1 else str(pathlib.Path(__file__).resolve().parent.parent)

# Sizes (width in um; length 0.13 um unless given)
UNIT_N, UNIT_P = 0.5, 1.1
SPLIT_N, SPLIT_P = 0.42, 0.9
SPLIT_MODE = "inv"
KEEP_N, KEEP_P = 0.3, 0.6
KEEPERS = True
DETECT_MODE = "tg"
POLTG_N, POLTG_P = 0.5, 1.1
DELAY_N, DELAY_P, DELAY_L = 0.3, 0.7, 0.2
NAND_N, NAND_P = 0.9, 0.6
DRIVE1_N, DRIVE1_P = 0.6, 1.4
LATCH_N, LATCH_P = 0.8, 1.2
NOR_N, NOR_P = 1.2, 1.6
HOLD_N = 0.4
FORCE_P = 0.8
RST_P = 1.6
RSTB_N, RSTB_P = 0.5, 1.1
DRIVE2_N, DRIVE2_P = 1.8, 4.0


sch = Schematic()


def inverter(name, x, y, a, z, wn, wp, l=0.13, note=None):
    sch.mos("pmos", f"M{name}P", x, y, z, a, "vdda", wp, l, note=note)
    sch.mos("nmos", f"M{name}N", x, y + 100, z, a, "vss", wn, l)


def tgate(name, x, y, a, z, on, on_b, wn, wp, note=None):
    sch.mos("nmos", f"M{name}N", x, y, a, on, z, wn, note=note)
    sch.mos("pmos", f"M{name}P", x + 200, y, a, on_b, z, wp)


def nand(name, x, y, inputs, z, wn, wp, note=None):
    # inputs[0] drives the device next to the output
    for index, net in enumerate(inputs):
        sch.mos("pmos", f"M{name}P{index}", x + 200 * index, y, z, net, "vdda", wp,
                note=note if index == 0 else None)
    chain = [z] + [f"{name.lower()}_s{i}" for i in range(1, len(inputs))] + ["vss"]
    for index, net in enumerate(inputs):
        sch.mos("nmos", f"M{name}N{index}", x + 200 * index, y + 100, chain[index], net, chain[index + 1], wn)


nand3 = nand


def nor2(name, x, y, a, b, z, wn, wp, note=None):
    sch.mos("pmos", f"M{name}P0", x, y, f"{name.lower()}_s", a, "vdda", wp, note=note)
    sch.mos("pmos", f"M{name}P1", x + 200, y, z, b, f"{name.lower()}_s", wp)
    sch.mos("nmos", f"M{name}N0", x, y + 100, z, a, "vss", wn)
    sch.mos("nmos", f"M{name}N1", x + 200, y + 100, z, b, "vss", wn)


# Ports
ports = [("iopin", "vdda"), ("iopin", "vss"), ("ipin", "b0"), ("ipin", "mout"), ("ipin", "arm_open"),
         ("ipin", "arm_close"), ("ipin", "pol"), ("ipin", "force_low"), ("ipin", "en"), ("opin", "pulse")]
for index, (kind, net) in enumerate(ports):
    sch.port(kind, -400, index * 40, net)

# Close path: splitter into true and complement
sch.text(0, -160, "Close path: mout to close_t through two identical stages, close_tb aligned to it", 0.3)
inverter("I1", 0, 0, "mout", "close_n", UNIT_N, UNIT_P, note="unit stage, same as the mux output buffer")
inverter("I2", 300, 0, "close_n", "close_t", UNIT_N, UNIT_P, note="unit stage")
if SPLIT_MODE == "tg":
    tgate("TD", 600, 0, "close_n", "close_tb", "vdda", "vss", SPLIT_N, SPLIT_P,
          note="always-on TG stands in for one stage delay, so close_tb crosses with close_t")
elif SPLIT_MODE == "inv":
    inverter("J", 600, 0, "mout", "close_tb", SPLIT_N, SPLIT_P,
             note="J starts one stage ahead of I2 and is made weaker to match. K1 and K2 then flip both nodes together")
else:
    sch.mos("pmos", "MJP0", 600, 0, "close_js", "mout", "vdda", SPLIT_P,
            note="stacked inverter, two stage delays from one inversion")
    sch.mos("pmos", "MJP1", 800, 0, "close_tb", "mout", "close_js", SPLIT_P)
    sch.mos("nmos", "MJN0", 600, 100, "close_tb", "mout", "close_jm", SPLIT_N)
    sch.mos("nmos", "MJN1", 800, 100, "close_jm", "mout", "vss", SPLIT_N)
if KEEPERS:
    inverter("K1", 1100, 0, "close_t", "close_tb", KEEP_N, KEEP_P, note="cross-coupled pair sets one crossing for close_t and close_tb")
    inverter("K2", 1400, 0, "close_tb", "close_t", KEEP_N, KEEP_P)

if DETECT_MODE == "tg":
    # Close path: polarity select
    sch.text(0, 340, "Polarity select: pol = 0 passes close_t, pol = 1 passes close_tb, so close_x always rises", 0.3)
    inverter("IPOL", 0, 500, "pol", "pol_b", 0.3, 0.6)
    tgate("TA", 300, 500, "close_t", "close_x", "pol_b", "pol", POLTG_N, POLTG_P, note="both TGs identical and equally loaded")
    tgate("TB", 800, 500, "close_tb", "close_x", "pol", "pol_b", POLTG_N, POLTG_P)

    # Close detector
    sch.text(0, 840, "Close detector: reset_n low for three delay stages after close_x rises while armed", 0.3)
    inverter("DC1", 0, 1000, "close_x", "close_d1", DELAY_N, DELAY_P, DELAY_L, note="0.2 um channel sets a 140 ps pulse at tt")
    inverter("DC2", 300, 1000, "close_d1", "close_d2", DELAY_N, DELAY_P, DELAY_L)
    inverter("DC3", 600, 1000, "close_d2", "close_d3", DELAY_N, DELAY_P, DELAY_L)
    nand3("RC", 900, 1000, ["close_x", "close_d3", "arm_close"], "reset_n", NAND_N, NAND_P,
          note="edge input sits next to the output")
    resets = ["reset_n"]
else:
    # Arm split by polarity
    sch.text(0, 340, "Polarity arms one of two identical detectors, one on close_t and one on close_tb", 0.3)
    sch.text(0, 380, "Both nodes carry the same detector load, and no switch sits in the edge path", 0.2)
    inverter("IPOL", 0, 500, "pol", "pol_b", 0.3, 0.6, note="static during the window, minimum size")
    inverter("IARM", 300, 500, "arm_close", "arm_b", 0.3, 0.6)
    nor2("AT", 600, 500, "arm_b", "pol", "arm_t", 0.3, 0.6)
    nor2("AB", 1100, 500, "arm_b", "pol_b", "arm_tb", 0.3, 0.6)

    # Close detectors
    sch.text(0, 840, "Close detectors: reset low for three delay stages after the armed node rises", 0.3)
    for row, (node, arm, tag) in enumerate([("close_t", "arm_t", "T"), ("close_tb", "arm_tb", "B")]):
        y0 = 1000 + 250 * row
        inverter(f"D{tag}1", 0, y0, node, f"{node}_d1", DELAY_N, DELAY_P, DELAY_L,
                 note="0.2 um channel sets a 140 ps pulse at tt" if row == 0 else None)
        inverter(f"D{tag}2", 300, y0, f"{node}_d1", f"{node}_d2", DELAY_N, DELAY_P, DELAY_L)
        inverter(f"D{tag}3", 600, y0, f"{node}_d2", f"{node}_d3", DELAY_N, DELAY_P, DELAY_L)
        nand3(f"R{tag}", 900, y0, [node, f"{node}_d3", arm], f"reset_{tag.lower()}_n", NAND_N, NAND_P,
              note="edge input sits next to the output" if row == 0 else None)
    resets = ["reset_t_n", "reset_b_n"]

# Open detector
sch.text(0, 1490, "Open detector, same shape as the close detector", 0.3)
inverter("DO1", 0, 1650, "b0", "open_d1", DELAY_N, DELAY_P, DELAY_L)
inverter("DO2", 300, 1650, "open_d1", "open_d2", DELAY_N, DELAY_P, DELAY_L)
inverter("DO3", 600, 1650, "open_d2", "open_d3", DELAY_N, DELAY_P, DELAY_L)
nand3("SO", 900, 1650, ["b0", "open_d3", "arm_open"], "set_n", NAND_N, NAND_P, note="same NAND as the close detector")
inverter("SI", 1600, 1650, "set_n", "set", UNIT_N, UNIT_P, note="unit stage")

# Reset merge
sch.text(0, 1940, "Reset merge: close pulse, force_low or en low", 0.3)
inverter("FI", 0, 2100, "force_low", "force_n", 0.3, 0.6, note="static input, minimum size")
nand("RM", 300, 2100, resets + ["force_n", "en"], "rst", NAND_N, RST_P,
     note="wide PMOS keeps the rst pulse full swing at ss_cold. en acts here without any clock")
inverter("RI", 1300, 2100, "rst", "rst_b", RSTB_N, RSTB_P, note="drives the qb forcing device")

# Latch
sch.text(0, 2390, "Reset-dominant latch: q = NOR(rst, qb), qb = NOT(q + set AND rst_b)", 0.3)
sch.text(0, 2430, "MQF and MBF act on both nodes at once, so a short pulse switches the latch without waiting for the loop", 0.2)
sch.mos("pmos", "MQP0", 0, 2600, "q_s", "rst", "vdda", NOR_P, note="series pair sized for a fast q rise")
sch.mos("pmos", "MQP1", 200, 2600, "q", "qb", "q_s", NOR_P)
sch.mos("pmos", "MQF", 400, 2600, "q", "set_n", "q_s", NOR_P, note="set_n lifts q directly through the rst device")
sch.mos("nmos", "MQN0", 0, 2700, "q", "rst", "vss", NOR_N, note="fast q fall sets the close delay")
sch.mos("nmos", "MQN1", 200, 2700, "q", "qb", "vss", NOR_N)
sch.mos("pmos", "MBP0", 500, 2600, "qb_s", "set", "vdda", LATCH_P, note="qb gate, set blocked by rst_b")
sch.mos("pmos", "MBP1", 700, 2600, "qb_s", "rst_b", "vdda", LATCH_P)
sch.mos("pmos", "MBP2", 900, 2600, "qb", "q", "qb_s", LATCH_P)
sch.mos("pmos", "MBF", 1100, 2600, "qb", "rst_b", "vdda", FORCE_P, note="redundant in logic, speeds the reset")
sch.mos("nmos", "MBN0", 500, 2700, "qb", "set", "qb_m", LATCH_N)
sch.mos("nmos", "MBN1", 700, 2700, "qb_m", "rst_b", "vss", LATCH_N)
sch.mos("nmos", "MBN2", 900, 2700, "qb", "q", "vss", HOLD_N, note="holds qb low once q is high")

# Driver
sch.text(0, 2840, "Driver for the gm-cell switch gate, about 20 fF", 0.3)
inverter("D1", 0, 3000, "q", "drive_n", DRIVE1_N, DRIVE1_P, note="fanout of about 4 into D2")
inverter("D2", 300, 3000, "drive_n", "pulse", DRIVE2_N, DRIVE2_P, note="10 to 90 % edges near 55 ps into 20 fF at tt")

sch.write(f"{OUT}/pulser.sch")
symbol(f"{OUT}/pulser.sym",
       [("vdda", "inout"), ("vss", "inout"), ("b0", "in"), ("mout", "in"), ("arm_open", "in"),
        ("arm_close", "in"), ("pol", "in"), ("force_low", "in"), ("en", "in")],
       [("pulse", "out")], "pulser")
