"""Honlo first two decisions on transistors and on the model"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole_circuit  # noqa: E402
from model import search  # noqa: E402
from model_blocks import make_parameters  # noqa: E402
from oscillator_measure import MeasureError, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECK = BENCHES / "first_decisions.sp"
FIXTURE = BENCHES / "whole_circuit.inc"
SIMULATION_LIMIT_S = 7200


def say(text):
    print(text, flush=True)


def whole_circuit_deck(header, netlist, cells):
    """The first_decisions deck with the corner's header, the netlists and the fixture written in."""
    lines = DECK.read_text().splitlines()
    fixture = FIXTURE.read_text().replace("../spice/", f"{ROOT / 'spice'}/").replace("$ROOT", str(ROOT))
    body = "\n".join(lines[1:]).replace(".include whole_circuit.inc", fixture)
    return f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n.include \"{cells}\"\n{body}\n"


def transistor_decisions(folder, header, netlist, vdd):
    """Run the whole circuit and take the figures of its first two decisions."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not cells.exists():
        raise MeasureError(f"{cells} is missing")
    say(f"first_decisions: running the whole circuit on transistors, {folder / 'whole_circuit.sp'}")
    log = run_ngspice(folder, "whole_circuit", whole_circuit_deck(header, netlist, cells), SIMULATION_LIMIT_S)
    time, waves = whole_circuit.load(folder / "whole_circuit.dat")
    figures = whole_circuit.decisions(time, waves, vdd)
    figures["cpu_s_per_us"] = whole_circuit.cpu_rate(log, time[-1])
    return figures


def model_decisions(folder, header, netlist, vdd, temperature, corner):
    """Counts and codes of the model's first two decisions, from its own block simulations."""
    folder.mkdir(exist_ok=True)
    parameters = make_parameters(folder, header, netlist, vdd, temperature, corner, derivatives=False)
    _, decisions = search(folder, parameters, vdd, temperature)
    return [(int(count), int(code)) for _, _, count, code in decisions[:2]]


def matching(transistor, model):
    """1 when both decisions on transistors leave the code where the model's do, else 0."""
    if len(transistor) != 2 or len(model) != 2:
        raise MeasureError("a match needs the two first decisions of each side")
    return int(all(ours == theirs for ours, theirs in zip(transistor, model)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    say(f"first_decisions: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd} V")

    # Transistors
    figures = transistor_decisions(folder, header, netlist, vdd)
    for name, value in figures.items():
        say(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # Model at the same corner
    temperature = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    model = model_decisions(folder / "model", header, netlist, vdd, temperature, corner)
    for index, (count, code) in enumerate(model):
        say(f"model_count_{index + 1} = {count}")
        say(f"model_code_{index + 1} = {code}")
    say(f"match = {matching([figures['code_1'], figures['code_2']], [code for _, code in model])}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"first_decisions: failed: {error}", file=sys.stderr)
        sys.exit(1)
