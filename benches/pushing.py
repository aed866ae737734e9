"""Honlo pushing against vtune"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from oscillator_measure import MeasureError  # noqa: E402
from phase_noise import Core, Runner, pushing, say  # noqa: E402

POINTS = 9
CODE = 16


def null_level(levels, values):
    """First level at which the values change sign, interpolated linearly, or None where they keep one sign."""
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if levels.ndim != 1 or levels.size < 2 or levels.shape != values.shape:
        raise MeasureError(f"{levels.size} levels and {values.size} values do not make a sweep")
    if not np.all(np.isfinite(values)) or not np.all(np.diff(levels) > 0):
        raise MeasureError("the sweep holds a missing value or levels out of order")
    for index in range(levels.size - 1):
        low, high = values[index], values[index + 1]
        if low == 0:
            return float(levels[index])
        if low * high < 0:
            return float(levels[index] + (levels[index + 1] - levels[index]) * low / (low - high))
    return float(levels[-1]) if values[-1] == 0 else None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = int(float(os.environ.get("SIGNOFF_CODE", CODE)))
    chosen = os.environ.get("SIGNOFF_VTUNE")
    steps = [float(chosen)] if chosen is not None else [vdd * index / (POINTS - 1) for index in range(POINTS)]
    say(f"pushing: corner {os.environ.get('SIGNOFF_CORNER', '?')}, code {code}, vtune at {', '.join(f'{level:.4f}' for level in steps)} V")
    core = Core(Path(netlist).read_text())

    # Step vtune, each level in its own folder
    levels, values = [], []
    for index, level in enumerate(steps):
        place = folder / f"vtune_{index}"
        place.mkdir(exist_ok=True)
        push, mean = pushing(Runner(place, header, netlist, core, vtune=f"{level:.6f}"), code)
        levels.append(level)
        values.append(push / 1e9)
        say(f"pushing: vtune {level:.4f} V, {mean / 1e9:.5f} GHz, {push / 1e9:.3f} MHz/mA")
        say(f"f_ghz_{index} = {mean / 1e9:.5f}")
        say(f"pushing_mhz_per_ma_{index} = {push / 1e9:.4f}")

    # Level of zero pushing
    if len(levels) < 2:
        return
    null = null_level(levels, values)
    if null is None:
        say(f"pushing: no sign change from {values[0]:.3f} to {values[-1]:.3f} MHz/mA over the sweep")
    else:
        say(f"null_vtune_v = {null:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"pushing: failed: {error}", file=sys.stderr)
        sys.exit(1)
