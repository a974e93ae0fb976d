#!/usr/bin/env python3
"""Loop stability bench"""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import loopgain, waveform  # noqa: E402
from tools.loopgain import LoopError  # noqa: E402

REFERENCE_PERIOD = 10e-9
TAPS = 33
STEP = 4e-3
STEP_TIME = 25e-9
STEP_STOP = 85e-9
SEARCH_STOP = 45e-9
SEARCH_FROM = 15e-9
SEARCH_TOLERANCE = 20e-12
SEARCH_RUNS = 8
SEARCH_START = (0.30, 0.40)
REFERENCE_RESISTOR = 157.6e3
REFERENCE_GUESS = "v(xcp.vr)=0.45 v(xcp.pg)=0.55 v(xcp.n1)=0.75"
IDLE_SWITCHES = ("vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}")
PUMP_LEADS = (1e-9, 0.0, -1e-9)
PUMP_PERIODS = 6
PUMP_MEASURED = 3
PUMP_START = 20e-9
PFD_RESET = 150e-12
PULSE_AT = 2e-9
EDGE = 50e-12
BREAK_INDUCTOR = "1e6"
BREAK_CAPACITOR = "1"
FEEDBACK_NET = "dump"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# taps loaded as in the kvco bench: mux input and wire on A, logic on B0, B11 and B22
A_LOAD = "10f"
B_LOADS = {0: "10f", 11: "6f", 22: "6f"}
B_LOAD = "4f"


def say(message):
    print(f"loop: {message}", flush=True)


class Bench:
    def __init__(self):
        try:
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise LoopError(f"environment variable {missing} is not set") from None
        self.cells = pathlib.Path(self.netlist).read_text()
        self.ports = {name: self.subckt_ports(name) for name in ("ring", "bias", "cp", "lpf")}
        self.tracking = "itrack" in self.ports["cp"]
        if self.tracking and "itrack" not in self.ports["bias"]:
            raise LoopError("the pump takes itrack but the bias has no itrack output")

    # read a cell's port order from the netlist
    def subckt_ports(self, name):
        match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", self.cells, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise LoopError(f"no subcircuit {name} in {self.netlist}")
        return match.group(1).split()

    # connect ports by name
    def instance(self, label, cell, nets):
        unknown = [port for port in self.ports[cell] if port not in nets and not port_known(cell, port)]
        if unknown:
            raise LoopError(f"ports of {cell} that this bench cannot connect: {' '.join(unknown)}")
        return f"{label} " + " ".join(nets.get(port, port) for port in self.ports[cell]) + f" {cell}"

    # write, run and check one deck
    def run(self, name, body, outputs):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        deck.write_text(f"* loop bench, {name}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise LoopError(f"ngspice stopped with code {result.returncode} on {deck}, see {log}")
        for line in (result.stdout + result.stderr).splitlines():
            if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line \
                    or "Timestep too small" in line or "simulation interrupted" in line.lower():
                raise LoopError(f"{deck.name}: {line.strip()}")
        for output in outputs:
            if not (self.folder / output).exists():
                raise LoopError(f"{deck.name} wrote no {output}, see {log}")
        return [self.folder / output for output in outputs]

    # drive supplies, enable and vctrl, and start from a guess
    def supplies(self, vctrl, guess):
        return "\n".join([
            "vsupply vdda 0 {vdd}",
            "vground vss 0 0",
            "ven en 0 {vdd}",
            f"vctl vctrl 0 {vctrl}",
            f".nodeset {guess}",
            ".option rshunt=1e12",
        ])

    # solve bias and idle pump alone, then start every larger deck from their solution
    def start_guess(self, vctrl):
        # The operating point of ring, bias and pump fails at ss_cold and ff_cold_low
        # from the default guess. Bias and pump alone converge once the pump reference
        # is preset to its on state, and 1 Tohm shunts (1.3 pA a node) help both.
        lines = [
            self.supplies(f"{vctrl:.6f}", REFERENCE_GUESS),
            *IDLE_SWITCHES,
            self.instance("xbias", "bias", {}),
            self.instance("xcp", "cp", {}),
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "op",
            "wrdata start.txt all",
            ".endc",
        ]
        (path,) = self.run("start", "\n".join(lines), ["start.txt"])
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if len(rows) != 2 or len(rows[0]) != len(rows[1]):
            raise LoopError(f"{path} does not hold one operating point")
        guess = {}
        for name, value in zip(*rows):
            if "#" in name or name in ("vdda", "vss", "vctrl"):
                continue
            try:
                guess[name] = float(value)
            except ValueError:
                raise LoopError(f"{path}: {name} is {value}") from None
        if "xcp.vr" not in guess:
            raise LoopError(f"{path} has no pump reference node xcp.vr")
        return " ".join(f"v({name})={value:.5g}" for name, value in guess.items())

    # run ring, bias and an idle pump with vctrl forced
    def ring_body(self, vctrl, guess, stop, saved, output):
        loads = [f"cloada{k} a{k} vss {A_LOAD}" for k in range(TAPS)]
        loads += [f"cloadb{k} b{k} vss {B_LOADS.get(k, B_LOAD)}" for k in range(TAPS)]
        taps = {f"{side}[{k}]": f"{side}{k}" for side in "ab" for k in range(TAPS)}
        lines = [
            self.supplies(vctrl, guess),
            "vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)",
            *IDLE_SWITCHES,
            self.instance("xbias", "bias", {}),
            self.instance("xring", "ring", taps),
            self.instance("xcp", "cp", {}),
            *loads,
            ".option method=gear",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {' '.join(saved)}",
            f"tran 50p {stop}",
            f"wrdata {output} {' '.join(saved)}",
            "rusage time",
            ".endc",
        ]
        return "\n".join(lines)

    # measure the ring period at one vctrl
    def search_run(self, index, vctrl):
        output = f"search{index}.txt"
        (path,) = self.run(f"search{index}", self.ring_body(f"{vctrl:.6f}", self.start_guess(vctrl), SEARCH_STOP,
                                                                  ["v(a0)"], output), [output])
        waves = waveform.load(path)
        (time, tap) = waveform.need(waves, "time", "v(a0)")
        rises = waveform.crossings(time, tap, self.vdd / 2, "rise")
        return loopgain.mean_period(rises, SEARCH_FROM, SEARCH_STOP)

    # step vctrl by secant until the period is 10 ns
    def search(self):
        points = []
        for index in range(SEARCH_RUNS):
            if index < 2:
                vctrl = SEARCH_START[index]
            else:
                vctrl = min(max(loopgain.secant_step(points, 1 / REFERENCE_PERIOD), 0.0), self.vdd)
                if vctrl == points[-1][0]:
                    raise LoopError(f"the ring runs at {points[-1][1] / 1e6:.2f} MHz with vctrl at {vctrl:.3f} V "
                                    f"and cannot reach the reference frequency")
            say(f"search run {index} at vctrl {vctrl:.5f} V")
            period = self.search_run(index, vctrl)
            say(f"period {period * 1e9:.4f} ns")
            points.append((vctrl, 1 / period))
            if abs(period - REFERENCE_PERIOD) < SEARCH_TOLERANCE:
                return vctrl, period
        raise LoopError(f"no vctrl within {SEARCH_TOLERANCE * 1e12:.1f} ps of the period in {SEARCH_RUNS} runs")

    # step vctrl and record every tap edge
    def step_run(self, name, vlock, guess, step):
        wave = f"pwl(0 {vlock:.6f} {STEP_TIME} {vlock:.6f} {STEP_TIME + 10e-12} {vlock + step:.6f})"
        saved = [f"v(a{k})" for k in range(TAPS)]
        output = f"{name}.txt"
        (path,) = self.run(name, self.ring_body(wave, guess, STEP_STOP, saved, output), [output])
        waves = waveform.load(path)
        time = waves["time"]
        edges = []
        for name_ in saved:
            (tap,) = waveform.need(waves, name_)
            edges.append(waveform.crossings(time, tap, self.vdd / 2, "rise"))
            edges.append(waveform.crossings(time, tap, self.vdd / 2, "fall"))
        return edges

    # fit gain and lag to the phase that the step gains
    def dynamic_kvco(self, vlock, period):
        guess = self.start_guess(vlock)
        slow = self.step_run("stepdown", vlock, guess, -STEP)
        fast = self.step_run("stepup", vlock, guess, STEP)
        times, cycles = loopgain.phase_shift(slow, fast, STEP_TIME + 5e-12, period)
        fits = {}
        for kind in ("pole", "delay"):
            fits[kind] = loopgain.fit_step(times, cycles / (2 * STEP), kind)
            gain, tau, rms = fits[kind]
            say(f"{kind} fit, Kvco {gain / 1e6:.2f} MHz/V, tau {tau * 1e9:.3f} ns, rms {rms * 1e3:.3g} mcycle per V")
        kind = min(fits, key=lambda item: fits[item][2])
        say(f"using the {kind} fit, the closer of the two")
        return kind, fits

    # pulse the pump as the PFD does, into vctrl held at lock
    def pump(self, vlock):
        waves = {"up": [], "dn": []}
        for segment, lead in enumerate(PUMP_LEADS):
            for period in range(PUMP_PERIODS):
                start = PUMP_START + (segment * PUMP_PERIODS + period) * REFERENCE_PERIOD + PULSE_AT
                up = start + max(-lead, 0.0)
                down = start + max(lead, 0.0)
                reset = max(up, down) + PFD_RESET
                waves["up"].append((up, reset))
                waves["dn"].append((down, reset))
        sources = []
        for name, pulses in waves.items():
            points = [(0.0, 0)]
            for rise, fall in pulses:
                points += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
            true = " ".join(f"{at:.6e} {{{level}*vdd}}" for at, level in points)
            inverse = " ".join(f"{at:.6e} {{{1 - level}*vdd}}" for at, level in points)
            sources.append(f"v{name} {name} 0 pwl({true})")
            sources.append(f"v{name}b {name}b 0 pwl({inverse})")
        stop = PUMP_START + len(PUMP_LEADS) * PUMP_PERIODS * REFERENCE_PERIOD
        nets = {"itrack": "itrackbias"} if self.tracking else {}
        lines = [
            self.supplies(f"{vlock:.6f}", self.start_guess(vlock)),
            *sources,
            self.instance("xbias", "bias", nets),
            self.instance("xcp", "cp", {}),
            "vtrack itrackbias itrack 0" if self.tracking else "",
            ".option method=gear reltol=1e-4",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 10p {stop:.6e}",
            "let ipump = i(vctl)",
            "let vref = v(xcp.vr)",
            "let itrack = " + ("i(vtrack)" if self.tracking else "0 * time"),
            "wrdata pump.txt ipump vref itrack",
            ".endc",
        ]
        (path,) = self.run("pump", "\n".join(lines), ["pump.txt"])
        waves = waveform.load(path)
        time, current, reference, track = waveform.need(waves, "time", "ipump", "vref", "itrack")
        charges = {}
        for segment, lead in enumerate(PUMP_LEADS):
            stop = PUMP_START + (segment + 1) * PUMP_PERIODS * REFERENCE_PERIOD
            start = stop - PUMP_MEASURED * REFERENCE_PERIOD
            charges[lead] = loopgain.mean_value(time, current, start, stop) * REFERENCE_PERIOD
        lead = max(PUMP_LEADS)
        quiet = (PUMP_START / 2, PUMP_START)
        return {
            "up": (charges[lead] - charges[0.0]) / lead,
            "down": (charges[0.0] - charges[-lead]) / lead,
            "offset": charges[0.0],
            "reference": loopgain.mean_value(time, reference, *quiet) / REFERENCE_RESISTOR,
            "itrack": loopgain.mean_value(time, track, *quiet),
        }

    # run an ac sweep and read complex results back
    def ac_table(self, name, body, expressions):
        lines = [body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                 "ac dec 50 1k 10g"]
        names = []
        for label, expression in expressions.items():
            lines.append(f"let {label}re = real({expression})")
            lines.append(f"let {label}im = imag({expression})")
            names += [f"{label}re", f"{label}im"]
        lines += [f"wrdata {name}.txt {' '.join(names)}", ".endc"]
        (path,) = self.run(name, "\n".join(lines), [f"{name}.txt"])
        table = loopgain.read_table(path, "frequency")
        missing = [name_ for name_ in names if name_ not in table]
        if missing:
            raise LoopError(f"{path} lacks {' '.join(missing)}")
        return table["frequency"], {label: table[f"{label}re"] + 1j * table[f"{label}im"] for label in expressions}

    # drive the filter with 1 A of ac current
    def filter_impedance(self):
        # rdc only gives the operating point a path to ground
        body = "\n".join(["vground vss 0 0", "iin 0 vctrl dc 0 ac 1", self.instance("xlpf", "lpf", {}),
                          "rdc vctrl 0 1e12"])
        frequency, values = self.ac_table("filter", body, {"z": "v(vctrl)"})
        return frequency, values["z"]

    # cut the follower's feedback gate and probe it through a large C, bias it through a large L
    def opened_pump(self):
        match = re.search(r"^\.subckt\s+cp\s.*?^\.ends", self.cells, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        lines = match.group(0).splitlines()
        found = 0
        for index, line in enumerate(lines):
            fields = line.split()
            if len(fields) > 5 and fields[0][0].lower() == "x" and fields[5] in MOS_MODELS \
                    and fields[2] == FEEDBACK_NET:
                fields[2] = "feedback"
                lines[index] = " ".join(fields)
                found += 1
        if found != 1:
            raise LoopError(f"{found} devices of cp have their gate on {FEEDBACK_NET}, exactly one expected")
        lines[0] = re.sub(r"^\.subckt\s+cp\s", ".subckt cpopen ", lines[0], flags=re.IGNORECASE)
        lines[-1:-1] = [f"lbreak {FEEDBACK_NET} feedback {BREAK_INDUCTOR}",
                        f"cbreak feedback probe {BREAK_CAPACITOR}",
                        "vprobe probe 0 dc 0 ac 1"]
        return "\n".join(lines)

    # hold vctrl at lock with both switches idle, so dump sees its real load
    def follower_gain(self, vlock):
        self.ports["cpopen"] = self.ports["cp"]
        nets = {"itrack": "itrack"} if self.tracking else {}
        body = "\n".join([
            self.opened_pump(),
            self.supplies(f"{vlock:.6f}", self.start_guess(vlock)),
            *IDLE_SWITCHES,
            self.instance("xbias", "bias", nets),
            self.instance("xcp", "cpopen", {}),
        ])
        return self.ac_table("follower", body, {"t": f"-v(xcp.{FEEDBACK_NET}) / v(xcp.feedback)"})


def port_known(cell, port):
    if re.fullmatch(r"[ab]\[\d+\]", port):
        return True
    return port in ("vdda", "vss", "vctrl", "imin", "ils", "vbp", "vbn", "hold", "up", "upb", "dn", "dnb",
                    "en", "itrack")


def figure(name, value):
    if not math.isfinite(value):
        raise LoopError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def main():
    bench = Bench()

    # find the locked vctrl
    vlock, period = bench.search()

    # step vctrl for the dynamic Kvco
    kind, fits = bench.dynamic_kvco(vlock, period)
    kvco, tau, _ = fits[kind]

    # measure the pump at lock
    pump = bench.pump(vlock)
    icp = (pump["up"] + pump["down"]) / 2
    imbalance = loopgain.mismatch(pump["up"], pump["down"])
    say(f"pump up {pump['up'] * 1e6:.3f} uA, down {pump['down'] * 1e6:.3f} uA, "
        f"{pump['offset'] * 1e15:.2f} fC a period with equal pulses")

    # close the loop in arithmetic
    frequency, impedance = bench.filter_impedance()
    response = loopgain.vco_response(frequency, kvco, tau, kind)
    gain = loopgain.open_loop(frequency, impedance, icp, response, REFERENCE_PERIOD / 2)
    margin, crossover = loopgain.phase_margin(frequency, gain, -180.0)

    # open the dump follower
    follower_frequency, follower = bench.follower_gain(vlock)
    buffer_margin, buffer_crossover = loopgain.phase_margin(follower_frequency, follower["t"], 0.0)

    figure("vctrl_lock_v", vlock)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("kvco_pole_mhz", 1 / (2 * math.pi * fits["pole"][1]) / 1e6)
    figure("kvco_delay_ns", fits["delay"][1] * 1e9)
    figure("icp_up_ua", pump["up"] * 1e6)
    figure("icp_down_ua", pump["down"] * 1e6)
    figure("icp_ua", icp * 1e6)
    figure("icp_mismatch_pct", imbalance * 100)
    figure("locked_phase_ps", -pump["offset"] / icp * 1e12)
    figure("icp_kvco_ua_mhz_per_v", icp * 1e6 * kvco / 1e6)
    figure("itrack_ua", pump["itrack"] * 1e6)
    figure("reference_ua", pump["reference"] * 1e6)
    figure("crossover_mhz", crossover / 1e6)
    figure("phase_margin_deg", margin)
    figure("buffer_crossover_mhz", buffer_crossover / 1e6)
    figure("buffer_margin_deg", buffer_margin)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, waveform.WaveformError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
