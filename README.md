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
 │                                                                    b0 ─► pulser ─► clk0
 └► lapctl (ref, clk0, b11, b22) ◄─ code, oe, en
        hold, pfd_hold, sel_hi, sel_lo, pol, arm_open, arm_close, force_low, frame
```

The lap controller `lapctl` is synthesisable SystemVerilog. It holds the ring
until 16 reference periods after `en` rises, releases the PFD half a reference
period before the ring, counts ring periods, captures the
code at 25 ns of each frame, sets the mux select and the closing polarity at
30 ns, and arms the closing edge detector for the one ring period that holds the
wanted edge. Its clock, clk0, comes from `b0` through a driver in the pulser, so
that the logic's clock tree does not load `b0`.

The real-number model (`model/dator.sv`) runs the same `lapctl` around a ring,
mux and pulser whose delays come from block simulations at each corner. It gives
the width of every code, and the model bench compares it with the whole circuit
at code 64.

## Results

The transistor figures come from the drawn ring and replica bias, extracted from
their layout, with the pump, PFD, filter, mux and pulser from their schematics.
The model figures come from the real-number model with the parameters that its
bench measured on transistors at the same corner. Each figure names its run:

- C: the whole `.ci/run` on a clean clone of commit "Model bench from block runs
  on transistors with code 64 on the whole circuit, the planted mux fault, and
  coarse runs from the corner's table", with nothing else on the machine. It ran
  every row and fault, but exited 1 because the lap controller's flow failed
  under `make check` (the outer make's jobserver raced the flow's steps), so the
  three flow rows were not measured there. The flow script now runs its steps one
  at a time.
- L1: `signoff sim signoff/dator.toml flow` on the files of run C's commit, and
  L2: `make -j2 -s flow-bench` of commit "Run the flow's steps one at a time, so
  that the outer make's jobserver cannot race them", which gave the same flow
  figures under a parallel make.
- M4: `signoff sim signoff/dator.toml model --corner tt` of the final commit,
  whose model bench runs its block run and its code-64 run side by side. It gave
  run C's INL and agreement at tt exactly, in 16 minutes instead of about 28.
- B2: the whole `signoff run signoff/core.toml` and the ring and bias sweep at
  tt and ss_cold of commit "Lengthen the itrack copy so that the pump gain on the
  drawn ring matches the schematic loop" (extracted ring and bias). Run C's
  `core.toml` ended SIGNOFF PASS on the same core.
- X: `make crossings` (ring and bias sweep and loop bench at the six crossed
  corners) on the drawn core of commit "Table reference shift for the balanced
  pump".
- T1 to T3: `signoff sim signoff/dator.toml model` at tt, ss_cold and ff_hot of
  commit "Leave the next-stage load off the mirror's ring stage node, and widen
  the model bench's arm windows for the longer close path", after the tap path
  got its tap drivers and its mirror (design notes, Tap path). T4: `signoff sim
  signoff/dator.toml power --corner tt` with the same circuit. T5: the model
  bench at tt on a copy with the planted mux fault applied. T6: the whole
  `signoff run signoff/core.toml` on the same ring and bias, which the tap path's
  commits leave unchanged.
- T7: `signoff sim signoff/dator.toml sweep` at each corner, and T8:
  `signoff sim signoff/dator.toml dnl --samples 0` (no mismatch samples) at each
  corner, both with the circuit of runs T1 to T3.

`signoff/pending` lists every row that is not met, with its reason.

The rows below are run C's, made before the tap path changed. Only these have
been run on the new tap path:

| Row (runs T1 to T8) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| INL of all 128 codes (LSB), model | 1 | 0.024 | 0.019 | 0.029 |
| Model against transistors at code 64 (LSB) | 0.5 | 0.005 | 0.029 | 0.008 |
| Odd-even term of the widths (LSB), model, reported | | 0.006 | -0.007 | -0.012 |
| LSB (ps), transistors (T7) | 146.955 to 156.045 | 151.44 | 151.58 | 151.54 |
| Offset (ps), transistors, reported (T7) | | 773.5 | 1213.7 | 543.1 |
| Bad pulses of the sweep, transistors (T7) | 0 | 0 | 0 | 0 |
| INL of the 21-code sweep (LSB), transistors (T7) | 1 at tt | 0.093 | 0.171 | 0.152 |
| DNL, codes 16 to 50 (LSB), transistors (T8) | 0.5 | 0.143 | 0.193 | 0.141 |
| Analog power at 1.2 V, 27 C (uW), transistors | 400 | 360.6 | | |
| Model INL with the planted mux fault (LSB), caught | over 1 | 2.018 | | |
| `signoff run signoff/core.toml` (DRC, LVS, spacing) | SIGNOFF PASS | SIGNOFF PASS | | |

| Row (run C) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| LSB (ps), transistors | 146.955 to 156.045 | 151.57 | 151.54 | 151.49 |
| Offset (ps), transistors, reported | | 217.9 | 434.7 | 131.6 |
| Bad pulses of the sweep, transistors | 0 | 0 | 0 | 0 |
| INL of the 21-code sweep (LSB), transistors | 1 at tt | 0.353 | 0.143 | 0.387 |
| INL of all 128 codes (LSB), model | 1 | 0.289 | 0.110 | 0.314 |
| Model against transistors at code 64 (LSB) | 0.5 | 0.103 | 0.064 | 0.058 |
| DNL, codes 16 to 50 (LSB), transistors | 0.5 | 0.362 | 0.174 | 0.371 |
| Lock from a discharged filter (us), transistors | 2.0 | 1.19 | 1.38 | 1.08 |
| Pump reference start-up (ns), transistors | 100 | 6.4 | 8.9 | 5.0 |
| Locked phase, ring against ref (ps), reported | | -165 | -218 | -160 |
| First pulse after oe toggles (LSB), transistors | 0.5 | 0.098 | 0.042 | 0.027 |
| Loop phase margin (deg), block runs | 45 | 57.7 | 59.3 | 52.6 |
| Dump follower phase margin (deg), block runs | 45 | 86.4 | 86.5 | 86.4 |
| Odd-even term of the widths (LSB), model, reported | | 0.282 | 0.087 | 0.314 |

| Row | Limit | Figure | Run |
|---|---|---|---|
| DNL in four mismatch samples at tt (LSB), transistors | 0.5 | samples 3 and 4: 0.629, 0.353; samples 1 and 2 not locked in their windows | C |
| Analog power at 1.2 V, 27 C (uW), transistors | 400 | 329.5 | C |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | C |
| Worst setup and hold slack, slow and fast, 5% derate (ns) | 0 | 0.036 and 0.117 | L1, L2 |
| Routing violations of the lap controller | 0 | 0 | L1, L2 |
| Planted faults caught (power, mux, logic; layout in core.toml) | all | 3 of 3 in dator.toml: power 753.6 uW, model INL 2.273, 2.087 and 2.296 LSB, logic failures 156; 1 of 1 in core.toml | C |

| Drawn core alone (run B2, extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest A-tap step error (LSB), limit 0.5 | 0.129 | 0.197 | 0.221 |
| vctrl for a 10 ns period (V) | 0.303 | 0.367 | 0.305 |

| Ring, bias and loop (runs C and B2, extracted core) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vctrl at lock (V), planned 0.25 to 0.5 | 0.300 | 0.365 | 0.313 |
| Kvco at lock (MHz/V) | 326 | 247 | 371 |
| Pump current at lock (uA) | 6.69 | 7.50 | 6.00 |
| Icp times Kvco against tt, planned within 30% | 0 | -15% | +2% |

The crossed corners and their failures are in the design notes. The datasheet
(`doc/datasheet.rst`) has the curves.

![Pulse width and endpoint INL of every code from the model](doc/img/model.png)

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
OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`) with Yosys and
OpenROAD for the logic, Python 3 with the packages in `requirements.txt`, and
`signoff`.

`signoff` is the project's sign-off tool and must be installed. Its last line is
its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Run the typical transfer sweep, which prints the pulse width against code:

    python3 -m pip install -r requirements.txt && make sweep

Run the tests (build, unit tests, every sign-off configuration, then the open items):

    python3 -m pip install -r requirements.txt && make check

`make` alone builds the xschem netlists, the Icarus image of the lap controller and
the model into `build/`, and `make layout` draws the ring and bias. Every target
that runs a bench builds what it simulates first. `make logic-bench` runs the
logic's self-checking bench around the model, and `make flow` runs the lap
controller through the stock ORFS flow. `make model-widths PARAMS=FILE` prints
the model's width against code for a parameter file that a model bench wrote
(`build/signoff/dator/spec/model/CORNER/parameters.txt` after a sign-off run).
`make kvco` runs the vctrl sweep of ring and bias at each corner, and `make
crossings` runs it and the loop bench at the crossed corners. `python3
tools/plots.py RUN/spec doc/img` redraws the datasheet's plots from a sign-off
run folder. `make schematic-png` redraws `doc/img/ring_stage.png`
and `doc/img/bias.png` from their schematics after you change them, and needs
`xvfb-run` (Debian package xvfb), because xschem draws PNGs only on an X display.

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
| model | the real-number model and its code sweep |
| flow | ORFS configuration, SDC and run script of the lap controller |
| benches | ngspice decks, the command benches, the bench fixture, the generated stimulus and the crossed corners |
| tools | measurement code that the benches call, the model's reader and the datasheet's plots |
| tests | unit tests, the logic bench, cases/, fixtures/, faults/ |
| layout | the Magic script of the drawn core and its picture's generator |
| signoff | `dator.toml`, `core.toml`, the locked limits, `pending` |
| doc | design review, design notes, datasheet, img/ |
