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
bench measured on transistors at the same corner. The DNL, sweep, toggle and model
benches keep ngspice's tight step control for XSPICE devices, and the lock and
power benches restore trtol 7, which moves their figures by less than a tenth of
their margin (design notes, Simulator settings). Each figure names its run:

- J: the whole `.ci/run` on a clean clone of commit "Start each bench at a
  nominal corner from its own table and a mismatch sample from a forced run of
  the whole circuit, run the lock and power benches with trtol 7, and stop the
  lock run at 1.8 us when it has locked", with nothing else on the machine:
  exit 0, SIGNOFF PASS for `core` and `dator`, in 94.2 minutes (5654 s) and
  about 653 CPU minutes on eight cores.
- H1: ngspice runs of run E's own decks while the benches of run J were being
  written: forced runs at tt and in sample 3, the toggle bench and the model
  bench's run at code 64 with `xtrtol=7` from run E's starts, and coarse runs with
  trtol 1 at ss_cold and tt. H2: `signoff sim signoff/dator.toml BENCH` of the
  lock bench at tt and ss_cold, the power and sweep benches at tt (the sweep with
  `xtrtol=7`, as tried), the DNL bench at ff_hot and at tt with samples 1 and 2,
  on those benches before their commit.
- E: the whole `.ci/run` on a clean clone of commit "Take the tap path with its
  tap drivers and mirror, the pump balance bench of the crossed corners, and the
  DNL in mismatch, the simulator comparison and the bias trial in the notes",
  with nothing else on the machine: 80.6 minutes, exit 2 (design notes, Design
  failures, Coarse and measured runs with different step control). Its starts are
  the tables of run J.
- V1: `signoff sim signoff/dator.toml dnl --corner tt --samples 2` and V2:
  `signoff sim signoff/dator.toml BENCH --corner ff_hot` for the sweep, DNL,
  toggle and model benches, of commit "Run the coarse runs with ngspice's tight
  XSPICE step control too, because xtrtol=7 left single periods of a locked
  mismatch sample more than 20 ps off 10 ns". V3: the model bench at ss_cold
  with and without the planted mux fault, of commit "Keep the model's close
  window open 1 ns longer". Their coarse runs give some of run J's tables.
- L1, L2: the lap controller through the stock ORFS flow, which run J repeated
  exactly.
- B2: the whole `signoff run signoff/core.toml` and the ring and bias sweep at tt
  and ss_cold on the drawn core that run J signed off again.
- X: `make crossings` (ring and bias sweep and loop bench at the six crossed
  corners) on the same drawn core, before the tap path's mirror was added.
- K: `signoff sim benches/crossings.toml model --corner CROSSING` at the six
  crossed corners, of commit "Results of run J in the README, datasheet, notes,
  review and open items".
- D1 to D5: the runs behind the choice of simulator setting, the DNL in mismatch
  before the tap path changed, and the pump's balance (design notes, Simulator
  settings, DNL in mismatch and Open rows).
- R: `python3 -m pip install -r requirements.txt && make sweep` on a fresh clone
  of commit "Compute the endpoint deviation of each code once", with an empty
  HOME: exit 0 in about 14 minutes, with the sweep's figures at tt.

`signoff/pending` lists every row that is not met, with its reason.

| Row (run J) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| LSB (ps), transistors | 146.955 to 156.045 | 151.53 | 151.54 | 151.53 |
| Offset (ps), transistors, reported | | 758.9 | 1199.6 | 541.8 |
| Bad pulses of the sweep, transistors | 0 | 0 | 0 | 0 |
| INL of the 21-code sweep (LSB), transistors | 1 at tt | 0.084 | 0.090 | 0.087 |
| INL of all 128 codes (LSB), model | 1 | 0.029 | 0.019 | 0.030 |
| Model against transistors at code 64 (LSB) | 0.5 | 0.090 | 0.110 | 0.072 |
| DNL, codes 16 to 50 (LSB), transistors | 0.5 | 0.042 | 0.155 | 0.082 |
| Lock from a discharged filter (us), transistors | 2.0 | 1.18 | 1.40 | 1.10 |
| Pump reference start-up (ns), transistors | 100 | 6.4 | 8.9 | 5.0 |
| Locked phase, ring against ref (ps), reported | | -163 | -171 | -152 |
| First pulse after oe toggles (LSB), transistors | 0.5 | 0.051 | 0.072 | 0.024 |
| Loop phase margin (deg), block runs | 45 | 57.7 | 59.3 | 52.6 |
| Dump follower phase margin (deg), block runs | 45 | 86.4 | 86.5 | 86.4 |
| Odd-even term of the widths (LSB), model, reported | | 0.008 | -0.006 | -0.012 |

| Row (run J) | Limit | Figure |
|---|---|---|
| DNL in four mismatch samples at tt (LSB), transistors | 0.5 | 0.377 (code 26), 0.259 (code 38), 0.261 (code 18), 0.341 (code 20) |
| Analog power at 1.2 V, 27 C (uW), transistors | 400 | 360.6 |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 |
| Worst setup and hold slack, slow and fast, 5% derate (ns) | 0 | 0.036 and 0.117 |
| Routing violations of the lap controller | 0 | 0 |
| Planted faults caught (power, mux, logic; layout in core.toml) | all | 3 of 3 in dator.toml: power 784.7 uW, model INL 2.016, 2.004 and 2.003 LSB at tt, ss_cold and ff_hot, logic failures 156; 1 of 1 in core.toml |

| Drawn core alone (run J, extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest A-tap step error (LSB), limit 0.5 | 0.129 | 0.197 | 0.221 |
| vctrl for a 10 ns period (V) | 0.303 | 0.367 | 0.305 |

| Ring, bias and loop (run J) | tt | ss_cold | ff_hot |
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

The benches that start locked find their own start at their own corner and seed.
At a nominal corner the measured run starts from the bench's own table
(`vpreset` and `ref_shift_table` at the top of its deck), a start from which it
was locked, and a coarse run of the whole circuit comes first only if it was not.
A mismatch sample first finds the vctrl of a 10 ns period in a run of the whole
circuit with vctrl forced, then runs a coarse run from there. No bench reads a
result of an earlier run. When you change the circuit, update each table from the
`start.json` of a run that needed its coarse run.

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
