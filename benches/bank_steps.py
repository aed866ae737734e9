"""Honlo bank steps bench"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_blocks import BLOCK_HZ, Blocks, MeasureError, read_results  # noqa: E402

CODES = 32


def say(text):
    print(text, flush=True)


def code_steps(capacitance):
    """Step of each code over the one below in units of the mean step, and the worst differential nonlinearity
    with the code where its step ends."""
    values = np.asarray(capacitance, dtype=float)
    if values.ndim != 1 or values.size != CODES:
        raise MeasureError(f"expected {CODES} capacitances, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a capacitance is not a number")
    mean = (values[-1] - values[0]) / (CODES - 1)
    if not mean > 0:
        raise MeasureError("the bank adds no capacitance from code 0 to code 31")
    steps = np.diff(values) / mean
    nonlinearity = steps - 1
    worst = int(np.argmax(np.abs(nonlinearity)))
    return steps, float(nonlinearity[worst]), worst + 1


def bank_deck_body(blocks, vdd, level):
    """The passive core at every code, its tank driven differentially about the rest level."""
    body, control = [f"vsupply vdd 0 {vdd}"], [f"ac lin 1 {BLOCK_HZ} {BLOCK_HZ}"]
    for code in range(CODES):
        name = f"bank{code}"
        lines, current = blocks.driven_tank(name, code, vdd, level, "model_passive", load=False)
        body += lines
        control += [f"let c_{name} = imag({current})/(2*pi*{BLOCK_HZ})", f"echo \"result c_{name} $&c_{name}\""]
    return "\n".join(body), "\n".join(control)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    say(f"bank_steps: corner {corner} at {vdd} V and {temperature} C, the extracted bank at every code")
    blocks = Blocks(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temperature)

    # Rest level, then AC at every code
    level = blocks.common_mode()
    say(f"bank_steps: tank level at rest {level:.4f} V")
    body, control = bank_deck_body(blocks, vdd, level)
    log = blocks.run("bank_steps", blocks.deck("bank steps", body, control, temperature))
    found = read_results(log, [f"c_bank{code}" for code in range(CODES)])
    capacitance = [found[f"c_bank{code}"] for code in range(CODES)]

    # Steps in units of the mean step
    steps, worst, worst_code = code_steps(capacitance)
    for code in range(1, CODES):
        say(f"bank_steps: code {code} {capacitance[code] * 1e15:.3f} fF, step {steps[code - 1]:.4f} of the mean")
    say(f"bank_span_ff = {(capacitance[-1] - capacitance[0]) * 1e15:.3f}")
    say(f"dnl_code = {worst_code}")
    say(f"dnl_signed_lsb = {worst:.4f}")
    say(f"dnl_lsb = {abs(worst):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"bank_steps: failed: {error}", file=sys.stderr)
        sys.exit(1)
