"""Honlo sweep table"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
LOGS = ("command.log", "run.log")


def run_figures(folder):
    """Figures printed by one run, or None when it printed no log."""
    for name in LOGS:
        path = folder / name
        if path.is_file():
            return dict(FIGURE.findall(path.read_text(errors="replace")))
    return None


def point_key(name):
    """Sort key of a run folder named CORNER_NAME_VALUE_NAME_VALUE."""
    words = name.split("_")
    return [float(word) if re.fullmatch(r"-?[\d.]+", word) else word for word in words]


def main():
    if len(sys.argv) < 4:
        print("sweep_table: say the bench's run folder, the table to write and the figures to show", file=sys.stderr)
        return 2
    bench, table, names = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:]
    folders = sorted((path for path in bench.iterdir() if path.is_dir()), key=lambda path: point_key(path.name)) \
        if bench.is_dir() else []
    if not folders:
        print(f"sweep_table: {bench} holds no runs", file=sys.stderr)
        return 1

    # Tabulate every run, failures too
    lines = ["| run | " + " | ".join(names) + " | result |", "|---" * (len(names) + 2) + "|"]
    failures = 0
    for folder in folders:
        figures = run_figures(folder)
        missing = names if figures is None else [name for name in names if name not in figures]
        cells = [(figures or {}).get(name, "-") for name in names]
        result = "no log" if figures is None else ("failed, no " + ", ".join(missing) if missing else "ok")
        failures += result != "ok"
        lines.append(f"| {folder.name} | " + " | ".join(cells) + f" | {result} |")
        print(f"sweep_table: {folder.name}: " + ", ".join(f"{name} {cell}" for name, cell in zip(names, cells)) + f", {result}",
              flush=True)
    lines.append("")
    lines.append(f"{len(folders)} runs, {failures} failed, from {bench}")
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(lines) + "\n")
    print(f"sweep_table: {len(folders)} runs, {failures} failed, table in {table}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
