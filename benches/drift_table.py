"""Honlo frequency drift table"""

import re
import sys
from pathlib import Path

CODE_LINE = re.compile(r"^tuning: code (\d+) f ([\d.eE+-]+) GHz span", re.M)
FOLDER = re.compile(r"^(\w+?)_temp_(-?[\d.]+)_vdd_([\d.]+)$")
PROCESS = {"tt": "tt", "ss_hot": "ss", "ss_cold": "ss", "ff_cold": "ff", "ff_hot": "ff"}
CODES = 32


class DriftError(Exception):
    pass


def code_frequencies(text):
    """Frequency of every code at the middle vtune, in GHz, from one tuning run's log."""
    found = {}
    for code, frequency in CODE_LINE.findall(text):
        if int(code) in found:
            raise DriftError(f"code {code} is printed twice")
        found[int(code)] = float(frequency)
    if sorted(found) != list(range(CODES)):
        raise DriftError(f"the log holds {len(found)} codes, not 0 to {CODES - 1}")
    if not all(value > 0 for value in found.values()):
        raise DriftError("a code has no positive frequency")
    return [found[code] for code in range(CODES)]


def drift_ppm_per_c(points):
    """Drift of every code in ppm per C from two (temperature, frequencies) points, in either order."""
    if len(points) != 2:
        raise DriftError(f"a drift needs two temperatures, not {len(points)}")
    (cold_temperature, cold), (hot_temperature, hot) = sorted(points, key=lambda point: point[0])
    if hot_temperature == cold_temperature:
        raise DriftError("both points are at one temperature")
    span = hot_temperature - cold_temperature
    return [1e6 * (high - low) / (0.5 * (high + low)) / span for low, high in zip(cold, hot)]


def read_sweep(bench):
    """Frequencies by process and temperature from the tuning runs of a sweep's run folder."""
    sweep = {}
    folders = sorted(path for path in Path(bench).iterdir() if path.is_dir()) if Path(bench).is_dir() else []
    if not folders:
        raise DriftError(f"{bench} holds no runs")
    for folder in folders:
        match = FOLDER.match(folder.name)
        if not match or match[1] not in PROCESS:
            raise DriftError(f"the run folder {folder.name} is not CORNER_temp_T_vdd_V")
        log = folder / "run.log"
        if not log.is_file():
            raise DriftError(f"{folder.name} has no run.log")
        print(f"drift_table: reading {folder.name}", flush=True)
        sweep.setdefault(PROCESS[match[1]], []).append((float(match[2]), code_frequencies(log.read_text(errors="replace"))))
    return sweep


def main():
    if len(sys.argv) != 3:
        print("drift_table: say the tuning sweep's run folder and the table to write", file=sys.stderr)
        return 2
    try:
        sweep = read_sweep(sys.argv[1])
        drifts = {process: drift_ppm_per_c(points) for process, points in sorted(sweep.items())}
    except (DriftError, OSError) as error:
        print(f"drift_table: failed: {error}", file=sys.stderr)
        return 1

    # Write one row a code
    processes = list(drifts)
    lines = ["| code | " + " | ".join(f"{process} (ppm/C)" for process in processes) + " |", "|---" * (len(processes) + 1) + "|"]
    for code in range(CODES):
        lines.append(f"| {code} | " + " | ".join(f"{drifts[process][code]:.1f}" for process in processes) + " |")
    lines += ["", f"from {sys.argv[1]}"]
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[2]).write_text("\n".join(lines) + "\n")
    for process in processes:
        print(f"drift_table: {process} from {min(drifts[process]):.1f} to {max(drifts[process]):.1f} ppm/C", flush=True)
    print(f"drift_table: wrote {sys.argv[2]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
