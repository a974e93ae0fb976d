#!/usr/bin/env python3
"""DATOR real-number model: parameters, width equation, Icarus run and linearity figures."""
import argparse
import dataclasses
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools import linearity  # noqa: E402

STAGES = 33
CODES = 128
DIRECTIONS = ("rise", "fall")
PERIOD_TOLERANCE_PS = 1.0
AGREEMENT_PS = 0.05
RUN_TIMEOUT_S = 300
SOURCES = ("rtl/lapctl.sv", "model/dator.sv", "model/sweep.sv")

NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?", re.ASCII)
INDEX = re.compile(r"\d{1,2}", re.ASCII)
CODE = re.compile(r"\d{1,3}", re.ASCII)


class ModelError(Exception):
    """A parameter file, model run or width table that cannot be used."""


@dataclasses.dataclass
class Parameters:
    period_ps: float
    stage: dict
    close: dict
    open_ps: float
    clock_ps: float

    def stage_delay(self, stage, direction):
        return self.stage[(stage, direction)]

    def close_delay(self, tap, direction):
        return self.close[(tap, direction)]


def read_parameters(path):
    """Read a parameter file strictly: every entry once, nothing unknown, delays positive, in ps."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error.strerror}") from error

    scalars = {}
    stage = {}
    close = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        keyword = words[0]

        # Scalar entries
        if keyword in ("period_ps", "open", "clock"):
            if len(words) != 2 or not NUMBER.fullmatch(words[1]):
                raise ModelError(f"{where}: expected '{keyword} VALUE' in ps")
            if keyword in scalars:
                raise ModelError(f"{where}: {keyword} given twice")
            scalars[keyword] = positive(words[1], where, keyword)

        # Per-tap entries
        elif keyword in ("stage", "close"):
            if (len(words) != 4 or not INDEX.fullmatch(words[1]) or int(words[1]) >= STAGES
                    or words[2] not in DIRECTIONS or not NUMBER.fullmatch(words[3])):
                raise ModelError(f"{where}: expected '{keyword} K rise|fall VALUE' with K from 0 to 32")
            table = stage if keyword == "stage" else close
            key = (int(words[1]), words[2])
            if key in table:
                raise ModelError(f"{where}: {keyword} {key[0]} {key[1]} given twice")
            table[key] = positive(words[3], where, f"{keyword} delay")
        else:
            raise ModelError(f"{where}: unknown entry '{keyword}'")

    # Check that every entry is there
    for keyword in ("period_ps", "open", "clock"):
        if keyword not in scalars:
            raise ModelError(f"{path}: no {keyword} entry")
    for tap in range(STAGES):
        for direction in DIRECTIONS:
            if (tap, direction) not in stage:
                raise ModelError(f"{path}: no stage {tap} {direction} entry")
            if (tap, direction) not in close:
                raise ModelError(f"{path}: no close {tap} {direction} entry")
    total = sum(stage.values())
    if abs(total - scalars["period_ps"]) > PERIOD_TOLERANCE_PS:
        raise ModelError(f"{path}: the 66 stage delays add up to {total:.3f} ps, "
                         f"not period_ps {scalars['period_ps']:.3f}")
    return Parameters(scalars["period_ps"], stage, close, scalars["open"], scalars["clock"])


def positive(word, where, what):
    value = float(word)
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{where}: {what} must be positive")
    return value


def direction_of(edges):
    """Tap edge direction of the edges-th ring edge after tap 0 rises: tap k rises on even counts."""
    return "rise" if edges % 2 == 0 else "fall"


def walk(parameters, edges):
    """Time from tap 0's rising edge to the edges-th ring edge after it, stage 1 first."""
    return sum(parameters.stage_delay(step % STAGES, direction_of(step)) for step in range(1, edges + 1))


def analytic_widths(parameters):
    """W(c) = walk(c) + close(c mod 33, direction) - open, for every code."""
    return {code: walk(parameters, code)
            + parameters.close_delay(code % STAGES, direction_of(code)) - parameters.open_ps
            for code in range(CODES)}


# Icarus run

def parse_sweep(text):
    """Widths in ps by code from the sweep's output, which must hold every code once and its end line."""
    widths = {}
    finished = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if "unknown pulse" in line or "FATAL" in line or "time-out" in line:
            raise ModelError(f"model run failed: {line.strip()}")
        if words[0] == "width":
            if len(words) != 3 or not CODE.fullmatch(words[1]) or not NUMBER.fullmatch(words[2]):
                raise ModelError(f"garbled width line: {line.strip()}")
            code = int(words[1])
            if not 0 <= code < CODES:
                raise ModelError(f"width line for code {code}, outside 0 to {CODES - 1}")
            if code in widths:
                raise ModelError(f"code {code} measured twice")
            widths[code] = float(words[2])
        elif line.startswith("sweep: done"):
            finished = True
    if not finished:
        raise ModelError("model run ended before its last frame")
    missing = [code for code in range(CODES) if code not in widths]
    if missing:
        raise ModelError(f"model run gave no width for codes {missing}")
    return widths


def compile_model(folder, root=ROOT):
    """Compile the lap controller, the model and its sweep into folder and return the image."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sweep.vvp"
    print(f"model: compiling into {folder}", flush=True)
    compiled = run_tool(["iverilog", "-g2012", "-Wall", "-s", "dator_sweep", "-o", str(image)]
                        + [str(pathlib.Path(root) / source) for source in SOURCES], "iverilog")
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed:\n{tail(compiled.stdout + compiled.stderr)}")
    return image


def run_model(parameter_path, folder, root=ROOT):
    """Build the SV model in folder, sweep all codes in Icarus and return the widths in ps by code."""
    image = compile_model(folder, root)
    parameter_path = pathlib.Path(parameter_path).resolve()
    log = pathlib.Path(folder) / "sweep.log"

    # Sweep every code, one a frame
    print(f"model: sweeping codes 0 to {CODES - 1} on {parameter_path}", flush=True)
    swept = run_tool(["vvp", "-n", str(image), f"+params={parameter_path}"], "vvp")
    log.write_text(swept.stdout + swept.stderr)
    if swept.returncode != 0:
        raise ModelError(f"vvp exited with {swept.returncode}, log in {log}:\n{tail(swept.stdout + swept.stderr)}")
    widths = parse_sweep(swept.stdout)
    print(f"model: {len(widths)} widths read back", flush=True)
    return widths


def run_tool(command, name):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError as error:
        raise ModelError(f"{name} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{name} ran past {RUN_TIMEOUT_S} s") from error


def tail(text, lines=10):
    return "\n".join(text.strip().splitlines()[-lines:])


# Figures

def figures(widths, parameters):
    """LSB, offset, endpoint INL, odd-even term and the split of the step to code 33."""
    codes = np.arange(CODES)
    values = np.array([widths[code] for code in codes])
    lsb, offset = linearity.line_fit(codes, values)
    _, deviation = linearity.endpoint_deviation(codes, values)

    # Steps into even codes against steps into odd codes
    steps = np.diff(values)
    even_steps = steps[1::2]
    odd_steps = steps[0::2]
    odd_even_ps = (even_steps.mean() - odd_steps.mean()) / 2

    # Step to code 33: stage 0 on a falling tap 0, tap 0 falling against tap 32 rising
    step_ps = values[33] - values[32]
    stage_ps = parameters.stage_delay(0, direction_of(33))
    close_ps = parameters.close_delay(0, direction_of(33)) - parameters.close_delay(32, direction_of(32))
    return {
        "lsb_ps": float(lsb),
        "offset_ps": float(offset),
        "inl_lsb": float(np.max(np.abs(deviation))),
        "inl_code": int(np.argmax(np.abs(deviation))),
        "inl_by_code": deviation,
        "odd_even_ps": float(odd_even_ps),
        "odd_even_lsb": float(odd_even_ps / lsb),
        "step33_ps": float(step_ps),
        "step33_stage_ps": float(stage_ps),
        "step33_close_ps": float(close_ps),
        "step33_rest_ps": float(step_ps - stage_ps - close_ps),
    }


def largest_difference(widths, reference):
    return max(abs(widths[code] - reference[code]) for code in range(CODES))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the DATOR model on a parameter file and print width against code.")
    parser.add_argument("parameters", help="parameter file, times in ps")
    parser.add_argument("--out", default=str(ROOT / "build" / "model"), help="folder for the model's build and log")
    arguments = parser.parse_args(argv)

    try:
        parameters = read_parameters(arguments.parameters)
        reference = analytic_widths(parameters)
        widths = run_model(arguments.parameters, arguments.out)
        difference = largest_difference(widths, reference)
        if difference > AGREEMENT_PS:
            raise ModelError(f"the model's widths differ from its equation by up to {difference:.3f} ps")
        result = figures(widths, parameters)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Print the transfer curve and its figures
    print(f"{'code':>4} {'width_ps':>11} {'inl_lsb':>8}")
    for code in range(CODES):
        print(f"{code:>4} {widths[code]:>11.3f} {result['inl_by_code'][code]:>8.4f}")
    print(f"lsb_ps = {result['lsb_ps']:.4f}")
    print(f"offset_ps = {result['offset_ps']:.3f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f} at code {result['inl_code']}")
    print(f"odd_even_lsb = {result['odd_even_lsb']:.4f} ({result['odd_even_ps']:.3f} ps)")
    print(f"step_32_33_ps = {result['step33_ps']:.3f}: stage {result['step33_stage_ps']:.3f}, "
          f"close path {result['step33_close_ps']:.3f}, rest {result['step33_rest_ps']:.3f}")
    print(f"equation_difference_ps = {difference:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
