"""Honlo reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/honlo_cal_pkg.sv", "rtl/honlo_cal.sv", "benches/honlo_cal_reset.sv"]
FIGURES = ("unknown_outputs", "samples", "scenario_errors")


class ResetError(Exception):
    pass


def say(text):
    print(text, flush=True)


def read_figures(text):
    """Take the figures from the test's output, which must have finished."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        if match.group(1) in figures:
            raise ResetError(f"{match.group(1)} is printed twice")
        if not re.fullmatch(r"\d+", match.group(2)):
            raise ResetError(f"unparsed figure line: {line.strip()}")
        figures[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ResetError(f"the test printed no {' or '.join(missing)}")
    if "reset: finished" not in text:
        raise ResetError("the test did not finish")
    if figures["samples"] == 0:
        raise ResetError("the test checked no samples")
    return figures


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    binary = run_dir / "honlo_cal_reset"

    # Compile the logic and the test from this tree
    say("reset: compiling " + " ".join(SOURCES))
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *SOURCES],
                              capture_output=True, text=True)
    (run_dir / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.exists():
        say(compiled.stdout + compiled.stderr)
        raise ResetError(f"iverilog failed with status {compiled.returncode}")

    # Run it
    say("reset: running vvp")
    simulated = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    for line in simulated.stdout.splitlines():
        if line.startswith("reset:"):
            say(line)
    if simulated.returncode != 0 or "$fatal" in simulated.stderr or "FATAL" in simulated.stdout:
        say(simulated.stderr)
        raise ResetError(f"vvp failed with status {simulated.returncode}")

    # Print the figures
    figures = read_figures(simulated.stdout)
    for name in FIGURES:
        say(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, OSError, KeyError) as error:
        say(f"reset: error: {error}")
        sys.exit(1)
