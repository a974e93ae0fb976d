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
        hold, sel_hi, sel_lo, pol, arm_open, arm_close, force_low, frame
```

The lap controller `lapctl` is synthesisable SystemVerilog. It holds the ring
until 16 reference periods after `en` rises, counts ring periods, captures the
code at 25 ns of each frame, sets the mux select and the closing polarity at
30 ns, and arms the closing edge detector for the one ring period that holds the
wanted edge.

## Results

All figures come from the schematic, since no block is drawn yet, and none from the
model, which is not built yet. Each names its run:

- A: `signoff sim` of the final benches at tt, on commit "Settle eight frames before
  measuring" (sweep, dnl, toggle, power, and the review runs endrop and enpulse).
- B: the whole `signoff run` of commit "Start every bench from a supply ramp", whose
  lock and logic benches are the same as the final ones, but whose benches that start
  locked settled for only six frames.
- C: `make kvco` on commit "Robust operating point, shorter settling and lock runs",
  with the same ring, bias and deck as the final ones.

`signoff/pending` lists every row that is not met, with its reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| LSB (ps) | 146.955 to 156.045 | 151.49 (A) | not locked (B) | not locked (B) |
| Offset (ps), reported | | 293.9 (A) | | |
| Bad pulses of the sweep | 0 | 0 (A) | not locked (B) | not locked (B) |
| INL of the transistor sweep (LSB) | 1 at tt | 0.226 (A) | | |
| DNL, codes 16 to 50 (LSB) | 0.5 | 0.293 (A) | not locked (B) | not locked (B) |
| DNL in four mismatch samples (LSB) | 0.5 | sample 1 not locked (B) | | |
| Lock from a discharged filter (us) | 2.0 | 1.41 (B) | 2.14, unmet (B) | 1.78 (B) |
| Pump reference start-up (ns) | 100 | 6.4 (B) | 8.8 (B) | 4.9 (B) |
| First pulse after oe toggles (LSB) | 0.5 | 0.079 (A) | not locked (B) | not locked (B) |
| Analog power at 1.2 V, 27 C (uW) | 400 | 347.5 (A) | | |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 (B) | | |
| Model INL, model against transistors, phase margin, logic slack and routing | | not built yet | | |

"Not locked" means that the bench found the loop still settling in its measured
window, so it printed no figure. The benches start the ring from a preset filter
eight frames before that window, which is enough at tt. At ss_cold the loop settles
by about 0.6 µs, because Kvco there is 81 MHz/V, and at ff_hot the control voltage
drops 80 mV when the ring is released and the loop slips cycles until about 1 µs.
Both times fall after the eight-frame window opens, at about 0.5 µs, so both corners
are listed as open. They were not run again with eight frames. Measured over later frames of the
run B waveforms, the LSB is 151.52 ps at ss_cold and 151.39 ps at ff_hot with no bad
pulse, but those windows are not the benches' own.

| Ring and bias sweep (run C) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ring frequency at vctrl = 0 (MHz) | 40.2 | 30.1 | 35.3 |
| vctrl at lock (V) | 0.315 | 0.475 | 0.350 |
| Kvco at lock (MHz/V), planned 150 to 250 | 191 | 81 | 208 |

![Pulse width and endpoint INL against code at tt](doc/img/transfer.png)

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
library (`ivlng`), Icarus Verilog, xschem, Python 3 with the packages in
`requirements.txt`, and `signoff`.

`signoff` is the project's sign-off tool and must be installed. Its last line is
its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Run the typical transfer sweep, which prints the pulse width against code:

    python3 -m pip install -r requirements.txt && make sweep

Run the tests (build, unit tests, every sign-off configuration, then the open items):

    python3 -m pip install -r requirements.txt && make check

`make` alone builds the xschem netlists and the Icarus image of the lap controller
into `build/`. `make kvco` runs the vctrl sweep of ring and bias at each corner.

## Repository

| Folder | Contents |
|---|---|
| xschem | leaf cells, one schematic and symbol each, and the scripts that wrote them |
| netlist | `dator.spice` above the leaves, the lap controller's co-simulation wrapper |
| rtl | `lapctl.sv` |
| benches | ngspice decks, the bench fixture and the generated stimulus |
| tools | measurement code that the benches call |
| tests | unit tests, the logic bench, cases/, fixtures/, faults/ |
| signoff | `dator.toml`, the locked limits, `pending` |
| doc | design review, design notes, datasheet, img/ |
