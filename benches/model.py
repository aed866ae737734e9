"""Honlo VCO model bench"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_blocks import MeasureError, make_parameters  # noqa: E402
from oscillator_measure import frequency, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TANK_LOAD = Path(__file__).resolve().parent / "tank_load.inc"
MODEL_SOURCES = [ROOT / "model" / "honlo_vco.sv", ROOT / "model" / "honlo_vco_sweep.sv"]
SEARCH = ROOT / "build" / "model" / "honlo_search"
CODES = 32
# Run each code 150 ns at a 3 ps maximum step and count whole cycles from 120 ns, after the varactor gates
# have settled from the start-up's offset, which decays with a time constant near 30 ns
STEP = 3e-12
STOP = 150e-9
READ = 120e-9
PUSHING_STEP = 200e-6
# Run two free-running codes at a time, each ngspice run on one thread, because signoff starts this bench late
# in CI and its free-running runs were the last to end
FREE_RUNNING_WORKERS = 2
# Scan the tank's spread in 0.1% steps out to 25% each way, against the residual-error limit
REACH_STEP = 0.001
REACH_SPAN = 0.25
REACH_LIMIT_PCT = 0.8
CORE_PORTS = ("vdd", "vss", "iref", "en", "settle", "vtune", "outp", "outn", "code4", "code3", "code2", "code1", "code0")


def say(text):
    print(text, flush=True)


def core_ports(netlist):
    """Ports of honlo_core in the netlist, which must be those the bench drives."""
    match = re.search(r"(?im)^\.subckt\s+honlo_core\s+([^\n]*)$", netlist)
    if not match or tuple(match[1].lower().split()) != CORE_PORTS:
        raise MeasureError("honlo_core's ports are not those that the bench drives")
    return CORE_PORTS


def free_running_deck(header, netlist_path, vdd, code, step):
    """The extracted core with the inductor and the top level's tank load, as the tuning bench drives it.

    KLU solves it about 13% faster than Sparse 1.3 and gives the same waveform to 10 nV."""
    bits = "\n".join(f"vc{bit} c{bit}s 0 {vdd if code >> bit & 1 else 0}\nrc{bit} c{bit}s code{bit} 500" for bit in range(5))
    return (f"Honlo model bench free-running core, code {code}\n.include \"{header}\"\n.include \"{netlist_path}\"\n"
            f"vsup vdd 0 {vdd}\niref iref 0 dc 200u\nven ens 0 {vdd}\nren ens en 500\n{bits}\n"
            f"vvt vts 0 {vdd / 2}\nrvt vts vtune 1k\ncvt vtune 0 2p\n"
            "xdut vdd 0 iref en 0 vtune outp outn code4 code3 code2 code1 code0 honlo_core\nxl outp outn honlo_inductor\n"
            f".include \"{TANK_LOAD}\"\n.ic v(outp)=0.8 v(outn)=0.6\n.option klu\n"
            f".control\nset num_threads=1\nsave outp outn\ntran {step} {STOP} 0 {step}\n"
            f"wrdata free_{code}_{step * 1e12:.0f}ps.dat v(outp)-v(outn)\n.endc\n.end\n")


def free_running(folder, header, netlist_path, vdd, code, step):
    """Frequency of the free-running core at one code, in whole cycles after READ."""
    tag = f"free_{code}_{step * 1e12:.0f}ps"
    run_ngspice(folder, tag, free_running_deck(header, netlist_path, vdd, code, step))
    data = np.loadtxt(folder / f"{tag}.dat")
    if data.ndim != 2 or data.shape[1] != 2:
        raise MeasureError(f"{tag}.dat does not hold one vector")
    return frequency(data[:, 0], data[:, 1], READ)


def worst_error(model, transistor):
    """Largest relative error of the model in percent and the code where it occurs."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.ndim != 1 or model.size == 0:
        raise MeasureError("the model and transistor lists must be one length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor)) and np.all(transistor > 0)):
        raise MeasureError("a frequency is missing or not positive")
    error = np.abs(model - transistor) / transistor * 100
    code = int(np.argmax(error))
    return float(error[code]), code


def read_sweep(text):
    """Frequency, amplitude and supply current of every code, and the pushing, from the model sweep's output."""
    rows = {}
    for match in re.finditer(r"(?m)^code (\d+) frequency_hz (\S+) amplitude_v (\S+) supply_current_a (\S+)$", text):
        code = int(match[1])
        if code in rows:
            raise MeasureError(f"the sweep printed code {code} twice")
        rows[code] = tuple(float(value) for value in match.groups()[1:])
    if sorted(rows) != list(range(CODES)):
        raise MeasureError(f"the sweep printed codes {sorted(rows)}, not 0 to {CODES - 1}")
    pushing = re.search(r"(?m)^pushing_hz_per_a (\S+) amplitude_v_per_a (\S+)", text)
    if not pushing or "sweep done" not in text:
        raise MeasureError("the sweep did not finish")
    table = np.array([rows[code] for code in range(CODES)])
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0):
        raise MeasureError("the sweep printed a frequency that is not a positive number")
    return table, float(pushing[1]), float(pushing[2])


def read_search(text):
    """Figures that the search harness prints at its end."""
    found = {}
    for name in ("code", "frequency_hz", "error_pct", "initial_frequency_hz", "initial_error_pct", "done_cycle", "fail"):
        match = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(match) != 1:
            raise MeasureError(f"the search printed {name} {len(match)} times")
        try:
            found[name] = float(match[0])
        except ValueError as error:
            raise MeasureError(f"the search printed {name} = {match[0]}") from error
    decisions = re.findall(r"(?m)^decision (\S+) cycle (\d+) count (\d+) code (\d+)", text)
    if len(decisions) != 7 or decisions[-1][0] != "final":
        raise MeasureError(f"the search printed {len(decisions)} decisions, not six and the final one")
    return found, decisions


def run_tool(command, folder, name, timeout=1200):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name} failed with status {result.returncode}; see {name}.log")
    return result.stdout


def search(folder, parameters, vdd, temperature, scale=1.0, name="search"):
    """One search of the logic on the model, with the tank's L times C scaled; returns its figures and its decisions."""
    if not SEARCH.is_file():
        raise MeasureError(f"the search harness {SEARCH} is not built; run make build")
    output = run_tool([str(SEARCH), f"+vco_parameters={parameters}", f"+vdd={vdd}", f"+temperature={temperature}",
                       f"+tank_scale={scale:.9f}"], folder, name)
    return read_search(output)


def tank_scale(spread):
    """Factor on the tank's L times C that moves a lossless tank's frequency by a relative spread."""
    if not -0.5 < spread < 0.5:
        raise MeasureError(f"a spread of {spread} is out of range")
    return 1 / (1 + spread) ** 2


def spread_reach(error_at, direction, step=REACH_STEP, span=REACH_SPAN, limit=REACH_LIMIT_PCT):
    """Largest spread in one direction, in percent, up to which every step of the scan ends within the limit.

    error_at(spread) gives the search's error from 1.8 GHz in percent, or raises MeasureError where the model
    cannot run, which ends the scan as a miss would. Returns the reach and the spread and reason that ended the scan."""
    if direction not in (-1, 1) or not 0 < step < span:
        raise MeasureError("the scan needs a direction of -1 or 1 and a step inside its span")
    reach = 0.0
    for index in range(1, int(round(span / step)) + 1):
        spread = direction * index * step
        try:
            error = error_at(spread)
        except MeasureError as problem:
            return reach, abs(spread) * 100, f"the model stopped: {problem}"
        if not isinstance(error, float) or not np.isfinite(error) or error < 0:
            raise MeasureError(f"the search's error at a spread of {spread:+.4f} reads {error!r}")
        if error > limit:
            return reach, abs(spread) * 100, f"the search ended {error:.4f}% off"
        reach = round(index * step * 100, 6)
    return reach, None, f"the scan ended at {span * 100:g}%"


def model_sweep(folder, parameters, vdd, temperature):
    """The model at every code at vtune = vdd/2, built in Verilator."""
    # Build without optimization, which halves the build and prints the same sweep, because the sweep runs for about 1 s
    run_tool(["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1fs", "--top-module", "honlo_vco_sweep",
              "--Mdir", "sweep.obj", "-o", "honlo_vco_sweep", "-MAKEFLAGS", "OPT_GLOBAL=-O0 OPT_FAST=-O0 OPT_SLOW=-O0",
              *map(str, MODEL_SOURCES)], folder, "model_compile")
    return read_sweep(run_tool([str(folder / "sweep.obj" / "honlo_vco_sweep"), f"+vco_parameters={parameters}", f"+vdd={vdd}",
                                f"+temperature={temperature}"], folder, "model_sweep"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    core_ports(Path(netlist_path).read_text())
    say(f"model: corner {corner} at {vdd} V and {temperature} C, the model against the extracted core")

    # Block simulations and the parameter file
    parameters = make_parameters(folder, header, netlist_path, vdd, temperature, corner)

    # Model at every code
    say("model: running the model over every code in Verilator")
    table, pushing, amplitude_push = model_sweep(folder, parameters, vdd, temperature)
    for code in range(CODES):
        say(f"model: code {code} model {table[code, 0] / 1e9:.5f} GHz, {table[code, 1]:.4f} V, {table[code, 2] * 1e3:.4f} mA")
    say(f"model_pushing_mhz_per_ma = {pushing / 1e9:.4f}")
    say(f"model: amplitude pushing {amplitude_push / 1e3:.4f} V/mA at code 16")

    # Free-running core at every code and at code 16 with half the step
    runs = [(code, STEP) for code in range(CODES)] + [(16, STEP / 2)]
    say(f"model: running the free-running core at {len(runs)} points, {FREE_RUNNING_WORKERS} at a time")
    with ThreadPoolExecutor(max_workers=FREE_RUNNING_WORKERS) as pool:
        found = list(pool.map(lambda run: free_running(folder, header, netlist_path, vdd, *run), runs))
    transistor, half = found[:CODES], found[CODES]
    for code in range(CODES):
        say(f"model: code {code} transistors {transistor[code] / 1e9:.5f} GHz, model {table[code, 0] / 1e9:.5f} GHz, "
            f"{(table[code, 0] - transistor[code]) / transistor[code] * 100:+.3f}%")
    shift = (half - transistor[16]) / half * 100
    say(f"f16_ghz = {transistor[16] / 1e9:.5f}")
    say(f"f16_half_step_ghz = {half / 1e9:.5f}")
    say(f"step_bias_pct = {-shift:.4f}")
    if abs(shift) >= 0.02:
        raise MeasureError(f"halving the {STEP * 1e12:.0f} ps step moves f(16) by {shift:.4f}%, not under 0.02%")

    # Agreement
    agreement, code = worst_error(table[:, 0], transistor)
    say(f"agreement_code = {code}")
    say(f"agreement_pct = {agreement:.4f}")

    # Search on the model
    found, decisions = search(folder, parameters, vdd, temperature)
    for number, cycle, count, chosen in decisions:
        say(f"model: search decision {number} at cycle {cycle}, count {count}, code {chosen}")
    if found["fail"] != 0:
        raise MeasureError("the search on the model raised fail")
    say(f"search_code = {found['code']:.0f}")
    say(f"residual_pct = {found['error_pct']:.4f}")
    say(f"initial_error_pct = {found['initial_error_pct']:.4f}")

    # Spread reach, the tank's L times C scaled through the inductance
    for name, direction in (("slow", -1), ("fast", 1)):
        reach, end, reason = spread_reach(
            lambda spread: search(folder, parameters, vdd, temperature, tank_scale(spread), f"reach_{name}")[0]["error_pct"], direction)
        say(f"model: {name} spread scan stopped at {end:.1f}%, {reason}" if end is not None else f"model: {name} spread scan, {reason}")
        say(f"reach_{name}_pct = {reach:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
