"""Honlo whole-circuit figures"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from oscillator_measure import MeasureError, crossings  # noqa: E402

TARGET_HZ = 1.8e9
REFERENCE_HZ = 40e6
DIVIDE = 16
PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "honlo_cal_pkg.sv"
GATE_AVERAGE_S = 10e-9
COLUMNS = ("en", "div", "run", "code4", "code3", "code2", "code1", "code0", "done", "fail", "gate", "bias", "tail")


def early_targets(path=PACKAGE):
    """Targets of decisions 1 and 2, read from the logic's package."""
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    text = path.read_text()
    targets = []
    for name in ("FIRST_TARGET", "SECOND_TARGET"):
        found = re.findall(rf"^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*;", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{path} gives {name} {len(found)} times, not once")
        targets.append(int(found[0]))
    return tuple(targets)


def load(path):
    """Time and named vectors from a wrdata file of the whole-circuit benches."""
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise MeasureError(f"{path} can't be read: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 10:
        raise MeasureError(f"{path} does not hold the {len(COLUMNS)} vectors of the bench")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def code_at(time, waves, moment, half):
    """Bank code read from the five code pins at a moment."""
    bits = [np.interp(moment, time, waves[f"code{bit}"]) > half for bit in range(5)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def code_changes(time, waves, half, after):
    """Times at which the code pins change, one per group of bit edges within 5 ns."""
    edges = []
    for bit in range(5):
        edges += list(crossings(time, waves[f"code{bit}"], half))
        edges += list(crossings(time, waves[f"code{bit}"], half, rising=False))
    groups = []
    for edge in sorted(edge for edge in edges if edge > after):
        if not groups or edge - groups[-1] > 5e-9:
            groups.append(edge)
    return groups


def windows(time, waves, half, after):
    """Opening and closing times of each run window after a moment."""
    opening = crossings(time, waves["run"], half)
    closing = crossings(time, waves["run"], half, rising=False)
    opening = opening[opening > after]
    pairs = []
    for start in opening:
        later = closing[closing > start]
        if later.size:
            pairs.append((start, later[0]))
    return pairs


def count_in(time, waves, half, start, stop):
    edges = crossings(time, waves["div"], half)
    return int(np.sum((edges > start) & (edges < stop)))


def divided_frequency(time, waves, half, start, stop):
    """VCO frequency from the divider's rising edges between two moments."""
    edges = crossings(time, waves["div"], half)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 4:
        raise MeasureError(f"only {edges.size} div edges between {start:g} and {stop:g} s")
    return DIVIDE * (edges.size - 1) / (edges[-1] - edges[0])


def mean_between(time, values, start, stop):
    """Time average of a vector between two moments."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def tail_currents(time, waves, found):
    """Mean tail current and tail gate voltage in the first and last of the windows, in mA and V."""
    first, last = (1e3 * abs(mean_between(time, waves["tail"], *found[index])) for index in (0, -1))
    if not first > 0:
        raise MeasureError("the tail carries no current in the first window")
    gate_first, gate_last = (mean_between(time, waves["bias"], *found[index]) for index in (0, -1))
    return {"tail_first_ma": first, "tail_last_ma": last, "tail_drift_pct": 100 * (last - first) / first,
            "tail_gate_drift_mv": 1e3 * (gate_last - gate_first)}


def cpu_rate(log, simulated):
    """CPU seconds per simulated microsecond from ngspice's own account."""
    match = re.search(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", log)
    if not match:
        raise MeasureError("the log holds no total analysis time")
    return float(match[1]) / (simulated * 1e6)


def decisions(time, waves, vdd, targets=None):
    """Figures of the first two decisions."""
    targets = targets or early_targets()
    half = vdd / 2
    enable = crossings(time, waves["en"], half)
    if not enable.size:
        raise MeasureError("en never rises")
    start = enable[0]
    found = windows(time, waves, half, start)
    if len(found) < 2:
        raise MeasureError(f"only {len(found)} run windows closed")
    changes = code_changes(time, waves, half, start)
    if len(changes) < 2:
        raise MeasureError(f"the code changed {len(changes)} times, not twice")

    # Count, decide and sample each window
    figures = {"time_us": (changes[1] - start) * 1e6}
    codes = [code_at(time, waves, found[0][0], half)]
    for index, (opening, closing) in enumerate(found[:2]):
        count = count_in(time, waves, half, opening, closing)
        after = changes[index] + 2e-9
        codes.append(code_at(time, waves, after, half))
        figures[f"count_{index + 1}"] = count
        figures[f"margin_{index + 1}"] = count - targets[index]
        figures[f"code_{index + 1}"] = codes[-1]
        figures[f"f_ghz_{index + 1}"] = divided_frequency(time, waves, half, opening, closing) / 1e9
        # Average the gate node over 10 ns, because it carries half the tank swing
        figures[f"gate_v_{index + 1}"] = mean_between(time, waves["gate"], opening - GATE_AVERAGE_S, opening)
    figures.update(tail_currents(time, waves, found))

    # Check that each step went the way its count says
    for index in range(2):
        faster = figures[f"count_{index + 1}"] >= targets[index]
        if (codes[index + 1] > codes[index]) != faster:
            raise MeasureError(f"decision {index + 1} moved the code from {codes[index]} to {codes[index + 1]} against its count")
    return figures


def calibration(time, waves, vdd):
    """Figures of a whole search."""
    half = vdd / 2
    enable = crossings(time, waves["en"], half)
    done = crossings(time, waves["done"], half)
    if not enable.size or not done.size:
        raise MeasureError("en or done never rises")
    found = windows(time, waves, half, enable[0])
    if not found:
        raise MeasureError("no run window closed")
    final = divided_frequency(time, waves, half, done[0] + 30e-9, time[-1])
    initial = divided_frequency(time, waves, half, *found[0])
    return {
        **tail_currents(time, waves, found),
        "code": code_at(time, waves, time[-1], half),
        "fail": int(waves["fail"][-1] > half),
        "done_us": (done[0] - enable[0]) * 1e6,
        "f_ghz": final / 1e9,
        "initial_error_pct": 100 * abs(initial - TARGET_HZ) / TARGET_HZ,
        "error_pct": 100 * abs(final - TARGET_HZ) / TARGET_HZ,
    }


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("decisions", "calibration"):
        raise MeasureError("say decisions or calibration")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"{mode}: reading {folder / 'whole_circuit.dat'} at {vdd} V", flush=True)
    time, waves = load(folder / "whole_circuit.dat")
    figures = (decisions if mode == "decisions" else calibration)(time, waves, vdd)
    log = folder / "run.log"
    figures["cpu_s_per_us"] = cpu_rate(log.read_text() if log.exists() else "", time[-1])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"whole_circuit: failed: {error}", file=sys.stderr)
        sys.exit(1)
