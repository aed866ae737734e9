"""Honlo logic bench"""

import os
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/honlo_cal_pkg.sv", "rtl/honlo_cal.sv", "model/honlo_vco.sv", "model/honlo_div16_model.sv", "model/honlo_search_loop.sv",
           "benches/logic_bench.sv"]
PARAMETERS = "tests/cases/honlo_vco_tt.parameters"
VDD = 1.8
TEMPERATURE = 27.0
KINDS = ["reset", "spread_walk", "outside_walk", "stopped_vco", "stopped_in_window_3", "enable_toggle", "reference_absent"]
WINDOWS = 7
BUILD_SECONDS = 600
RUN_SECONDS = 600
SHOWN_FAILURES = 20


class BenchError(Exception):
    pass


def say(text):
    print(text, flush=True)


def parse(lines):
    """Sort the bench's lines into cases, results, failed checks, windows and reach."""
    record = {"cases": {}, "results": {}, "failures": [], "windows": [], "reach": {}, "ended": False}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.startswith("- "):
            continue
        kind = words[0]
        try:
            if kind == "note":
                continue
            if kind == "case":
                key, case_kind = words[1], words[2]
                if case_kind not in KINDS or key in record["cases"] or len(words) != 3:
                    raise ValueError
                record["cases"][key] = case_kind
            elif kind == "result":
                fields = dict(word.split("=", 1) for word in words[2:])
                record["results"][words[1]] = {
                    "checks": int(fields["checks"]), "failed": int(fields["failed"]), "code": int(fields["code"]),
                    "done": int(fields["done"]), "fail": int(fields["fail"]), "done_cycle": int(fields["done_cycle"]),
                    "error_pct": float(fields["error_pct"])}
            elif kind == "check":
                if words[3] != "FAIL":
                    raise ValueError
                record["failures"].append(line.strip())
            elif kind == "window":
                index, target, exact, count, code = int(words[2]), int(words[3]), float(words[4]), int(words[5]), int(words[6])
                if not 1 <= index <= WINDOWS or len(words) != 7:
                    raise ValueError
                record["windows"].append((words[1], index, target, exact, count, code))
            elif kind == "reach":
                if words[2] not in ("0", "1") or len(words) != 3:
                    raise ValueError
                record["reach"][words[1]] = words[2] == "1"
            elif kind == "end" and len(words) == 1:
                record["ended"] = True
            else:
                raise ValueError
        except (ValueError, IndexError, KeyError):
            raise BenchError(f"line {number} of the bench can't be read: {line.strip()}") from None
    if not record["ended"]:
        raise BenchError("the bench ended before its last case")
    missing = sorted(set(record["cases"]) - set(record["results"]))
    if missing:
        raise BenchError(f"cases without a result: {' '.join(missing)}")
    unjudged = sorted(key for key, kind in record["cases"].items() if kind in ("spread_walk", "outside_walk") and key not in record["reach"])
    if unjudged:
        raise BenchError(f"cases without their reach: {' '.join(unjudged)}")
    return record


def boundary_counts(windows, keys):
    """For each window, the cases whose exact count fell within half a count below and above the rounding point under its target."""
    counts = {index: [0, 0] for index in range(1, WINDOWS + 1)}
    for key, index, target, exact, _count, _code in windows:
        if key not in keys:
            continue
        if target - 1.0 <= exact < target - 0.5:
            counts[index][0] += 1
        elif target - 0.5 <= exact < target:
            counts[index][1] += 1
    return counts


def worst_error(results, keys):
    """The largest error from 1.8 GHz over the given cases, with its key."""
    worst = None
    for key in keys:
        value = results[key]["error_pct"]
        if worst is None or value > worst[1]:
            worst = (key, value)
    if worst is None:
        raise BenchError("no case to take the worst error from")
    return worst


def summarise(record):
    """Figures of one bench run."""
    figures = {"cases": len(record["cases"])}
    for kind in KINDS:
        figures[f"cases_{kind}"] = sum(1 for value in record["cases"].values() if value == kind)
    failures = sum(result["failed"] for result in record["results"].values())
    figures["checks"] = sum(result["checks"] for result in record["results"].values())

    # Rounding on both sides of every decision
    walk = {key for key, kind in record["cases"].items() if kind == "spread_walk"}
    notes = []
    for index, (below, above) in boundary_counts(record["windows"], walk).items():
        figures[f"window_{index}_rounded_down"] = below
        figures[f"window_{index}_rounded_up"] = above
        if below == 0 or above == 0:
            failures += 1
            notes.append(f"window {index} was not seen rounding both ways ({below} down, {above} up)")

    # Residual error where 1.8 GHz is in reach
    reached = sorted(key for key in walk if record["reach"].get(key))
    if reached:
        key, value = worst_error(record["results"], reached)
        figures["worst_error_pct"] = value
        notes.append(f"worst residual error {value:.4f} % in {key}")
    figures["walk_cases_out_of_reach"] = len(walk) - len(reached)
    figures["walk_cases_with_fail"] = sum(1 for key in walk if record["results"][key]["fail"])
    if not reached:
        failures += 1
        notes.append("no case of the walk has 1.8 GHz in the bank's reach")
    figures["failures"] = failures
    return figures, notes


def build(root, folder):
    say("building the logic bench in Verilator")
    command = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1fs", "--top-module", "honlo_logic_bench",
               "--Mdir", str(folder / "logic_bench.obj"), "-o", "honlo_logic_bench"] + [str(root / source) for source in SOURCES]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=BUILD_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"Verilator did not build the bench: {error}") from None
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("Verilator failed, see verilator.log:\n" + "\n".join((result.stdout + result.stderr).splitlines()[-20:]))
    return folder / "logic_bench.obj" / "honlo_logic_bench"


def simulate(binary, root, folder):
    say("running the logic bench")
    command = [str(binary), f"+vco_parameters={root / PARAMETERS}", f"+vdd={VDD}", f"+temperature={TEMPERATURE}"]
    lines = []
    with open(folder / "logic_bench.log", "w") as log:
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise BenchError(f"the bench did not start: {error}") from None

        # Echo notes and failed checks as they come
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            if line.startswith("note ") or " FAIL " in line or line.startswith("%"):
                say(line.rstrip())
        try:
            status = process.wait(timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            process.kill()
            raise BenchError("the bench did not finish") from None
    if status != 0:
        raise BenchError(f"the bench exited with status {status}, see logic_bench.log")
    return lines


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BenchError("SIGNOFF_DIR must name the run's folder")
    for source in SOURCES + [PARAMETERS]:
        if not (root / source).is_file():
            raise BenchError(f"{source} is missing")

    binary = build(root, folder)
    record = parse(simulate(binary, root, folder))
    figures, notes = summarise(record)

    # Print the misses and figures
    for line in record["failures"][:SHOWN_FAILURES]:
        say(line)
    if len(record["failures"]) > SHOWN_FAILURES:
        say(f"{len(record['failures']) - SHOWN_FAILURES} more failed checks in logic_bench.log")
    for note in notes:
        say(note)
    for name, value in figures.items():
        say(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        say(f"logic bench: {error}")
        sys.exit(1)
