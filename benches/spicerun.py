"""One ngspice run in batch mode, and the environment that signoff hands a command bench."""
import os
import pathlib
import re
import subprocess
import sys

# A line of the log that starts with an error, in any case, or a step that ngspice gave up on
FAILED = re.compile(r"(?im)^\s*error\b|timestep too small")


class SpiceError(RuntimeError):
    pass


def failures(text):
    """The lines of an ngspice log that void its run."""
    return [line.strip() for line in text.splitlines() if FAILED.search(line)]


def run(folder, deck, label):
    """Run deck (a file name in folder) in ngspice, its log beside it, and return the run's CPU
    seconds. A non-zero exit or an error line in the log fails."""
    folder = pathlib.Path(folder)
    log = folder / f"{pathlib.Path(deck).stem}.log"
    print(f"{label}: running {deck} in {folder}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    found = failures(log.read_text(errors="replace"))
    if code != 0 or found:
        raise SpiceError(f"{deck}: ngspice exit {code}; " + "; ".join(found[:3]) + f"; see {log}")
    return usage.ru_utime + usage.ru_stime


def environment():
    """Run folder, header, netlist and supply that signoff hands a command bench."""
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise SpiceError(f"signoff environment incomplete: {error}") from None


def sample():
    """Whether signoff runs this bench as a mismatch sample, which it tells by a seed."""
    return bool(os.environ.get("SIGNOFF_SEED", ""))
