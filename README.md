# DATOR

DATOR (digital-to-analog time on a ring) is a time-DAC for the charge-domain FIR
baseband filter of a BLE and Zigbee receiver, on IHP SG13G2. It turns a 7-bit code
into one gm-cell on-time pulse per 40 ns frame, 151.5 ps per LSB plus a fixed
offset, up to 19.24 ns. A 33-stage current-starved ring of sg13_lv devices is
phase-locked to the 100 MHz reference, so its 66 edges per period lie 151.5 ps
apart. The pulse opens on the rising edge of tap 0 and closes on the tap edge that
the code selects, after a counted number of laps. The technique follows the
multi-lap ring DTC of Tseng et al., "A Reconfigurable Analog FIR Filter Achieving
-70dB Rejection with Sharp Transition for Narrowband Receivers" (section "Proposed
Charge-domain Hybrid DAC AFIR Filter").

```
ref ─► pfd ─► cp ─► lpf ─ vctrl ─► bias ─ vbp, vbn ─► ring, 33 stages
 │      ▲                                              │ A and B tap buffers
 │      └──────────── b0 (tap 0) ◄─────────────────────┤
 │                                                     └ a[32:0] ─► mux ─► pulser ─► pulse (20 fF)
 └► lapctl (ref, clk0 = b0, b11, b22) ◄─ code, oe, en
        hold, pfd_hold, sel_hi, sel_lo, pol, arm_open, arm_close, force_low, frame
```

The lap controller `lapctl` is synthesisable SystemVerilog. It holds the ring
until 16 reference periods after `en` rises, releases the PFD half a reference
period before the ring, counts ring periods, captures the
code at 25 ns of each frame, sets the mux select and the closing polarity at
30 ns, and arms the closing edge detector for the one ring period that holds the
wanted edge.

## Results

The whole-circuit figures come from the drawn ring and replica bias, extracted
from their layout, with the pump, PFD, filter, mux and pulser from their
schematics. No figure comes from a model, which is not built yet. Each figure
names its run:

- W: the whole `signoff run signoff/dator.toml` of commit "Table reference shift
  for the balanced pump" (extracted ring and bias), stopped after the rows below,
  before its mismatch samples, its power run and its faults had ended.
- CI: the `.ci/run` on a clean clone of commit "Results of run W on the drawn
  core, stored starts from it, and the open items", which ran every row again
  from the stored starts, and the only run of the mismatch samples, the power row
  and the planted faults on this circuit. It exited 0 in 65 minutes.
- B2: the whole `signoff run signoff/core.toml` and the ring and bias sweep at
  tt and ss_cold of commit "Lengthen the itrack copy so that the pump gain on the
  drawn ring matches the schematic loop" (extracted ring and bias). The core run
  ended SIGNOFF PASS.
- X: `make crossings` (ring and bias sweep and loop bench at the six crossed
  corners) on the files of run W's commit.

`signoff/pending` lists every row that is not met, with its reason.

| Row (run W, extracted core) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| LSB (ps) | 146.955 to 156.045 | 151.54 | 151.57 | 151.51 |
| Bad pulses of the sweep | 0 | 0 | 0 | 0 |
| INL of the 21-code transistor sweep (LSB) | 1 at tt | 0.308 | 0.141 | 0.346 |
| DNL, codes 16 to 50 (LSB) | 0.5 | 0.379 | 0.248 | 0.369 |
| Lock from a discharged filter (us) | 2.0 | 1.16 | 1.41 | 1.08 |
| Pump reference start-up (ns) | 100 | 6.4 | 8.9 | 5.0 |
| Locked phase, ring against ref (ps), reported | | -143 | -161 | -149 |
| First pulse after oe toggles (LSB) | 0.5 | 0.155 | 0.192 | 0.054 |
| Loop phase margin (deg) | 45 | 57.7 | 59.3 | 52.6 |
| Dump follower phase margin (deg) | 45 | 86.4 | 86.5 | 86.4 |
| Model INL, model against transistors, logic slack and routing | | not built yet | | |

| Row (run CI, extracted core) | Limit | Figure |
|---|---|---|
| DNL in four mismatch samples at tt (LSB) | 0.5 | 0.715, 0.672, 0.608, 0.401 |
| Analog power at 1.2 V, 27 C (uW) | 400 | 325.4 |

Run CI's figures of the rows in the first table are the same as run W's.

| Drawn core alone (run B2, extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest A-tap step error (LSB), limit 0.5 | 0.129 | 0.197 | 0.221 |
| vctrl for a 10 ns period (V) | 0.303 | 0.367 | 0.305 |

| Ring, bias and loop (runs W and B2, extracted core) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vctrl at lock (V), planned 0.25 to 0.5 | 0.300 | 0.365 | 0.313 |
| Kvco at lock (MHz/V) | 326 | 247 | 371 |
| Pump current at lock (uA) | 6.69 | 7.50 | 6.00 |
| Icp times Kvco against tt, planned within 30% | 0 | -15% | +2% |
| Ring and bias power (uW) | 237.0 | | |

The crossed corners and their failures are in the design notes.

![Pulse width and endpoint INL against code](doc/img/transfer.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 1.08 to 1.32 V, analog |
| vddd | supply | the same voltage, logic |
| vss | ground | |
| ref | input | 100 MHz reference |
| en | input | enable, asynchronous, low while the supplies rise |
| oe | input | output enable, asynchronous, synchronised to clk0 |
| code[6:0] | input | captured at 25 ns of each frame |
| pulse | output | gm-cell switch drive, 20 fF |
| frame | output | high during the first reference period of each frame |

## Set-up and use

The machine needs the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`),
ngspice 45 with its XSPICE code models and the Icarus Verilog co-simulation
library (`ivlng`), Icarus Verilog, xschem, Magic and KLayout for the drawn core,
Python 3 with the packages in `requirements.txt`, and `signoff`.

`signoff` is the project's sign-off tool and must be installed. Its last line is
its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Run the typical transfer sweep, which prints the pulse width against code:

    python3 -m pip install -r requirements.txt && make sweep

Run the tests (build, unit tests, every sign-off configuration, then the open items):

    python3 -m pip install -r requirements.txt && make check

`make` alone builds the xschem netlists and the Icarus image of the lap controller
into `build/`, and `make layout` draws the ring and bias. `make kvco` runs the vctrl
sweep of ring and bias at each corner, and `make crossings` runs it and the loop
bench at the crossed corners. `python3 tools/plots.py RUN/spec doc/img` redraws the
datasheet's plots from a sign-off run folder.

The benches that start locked find their own start at their own corner and seed:
a coarse run of the whole circuit from the corner's table voltage and reference
shift in `benches/preset.spice` and `benches/fixture.spice`, then the measured run.
No bench reads a result of an earlier run.

## Repository

| Folder | Contents |
|---|---|
| xschem | leaf cells, one schematic and symbol each |
| netlist | `dator.spice` above the leaves, the lap controller's co-simulation wrapper |
| rtl | `lapctl.sv` |
| benches | ngspice decks, the command benches, the bench fixture, the generated stimulus and the crossed corners |
| tools | measurement code that the benches call |
| tests | unit tests, the logic bench, cases/, fixtures/, faults/ |
| layout | the Magic script of the drawn core and its picture's generator |
| signoff | `dator.toml`, `core.toml`, the locked limits, `pending` |
| doc | design review, design notes, datasheet, img/ |
