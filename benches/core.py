#!/usr/bin/env python3
"""Core spacing bench."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ringbias  # noqa: E402
import spicerun  # noqa: E402
from tools import spacing  # noqa: E402


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        folder, header, netlist, vdd = spicerun.environment()
        vctrl, period, edges = ringbias.find_vctrl(folder, header, netlist, vdd, corner)
        figure = spacing.spacing_dnl(edges)
    except (ringbias.SearchError, spicerun.SpiceError, spacing.SpacingError, OSError, ValueError) as error:
        print(f"core: {error}", file=sys.stderr)
        return 1
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"period_ns = {period * 1e9:.5f}")
    print(f"spacing_dnl_lsb = {figure:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
