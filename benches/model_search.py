"""Honlo search on the model"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import search  # noqa: E402
from model_blocks import make_parameters  # noqa: E402
from oscillator_measure import MeasureError  # noqa: E402


def say(text):
    print(text, flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    say(f"model_search: corner {corner} at {vdd} V and {temperature} C, a full search on the model")

    # Make the parameters here, then search
    parameters = make_parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temperature, corner,
                                 derivatives=False)
    found, decisions = search(folder, parameters, vdd, temperature)
    for number, cycle, count, code in decisions:
        say(f"decision {number} cycle {cycle} count {count} code {code}")
    say(f"code = {found['code']:.0f}")
    say(f"frequency_ghz = {found['frequency_hz'] / 1e9:.5f}")
    say(f"error_pct = {found['error_pct']:.4f}")
    say(f"initial_error_pct = {found['initial_error_pct']:.4f}")
    say(f"done_us = {found['done_cycle'] * 25e-3:.3f}")
    say(f"fail = {found['fail']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model_search: failed: {error}", file=sys.stderr)
        sys.exit(1)
