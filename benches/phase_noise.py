"""Honlo phase-noise estimate"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from oscillator_measure import (MeasureError, NOISY, assign_places, crossings, flatten, frequency, injection_isf, isf_figures, mirror_error, mirrored_period,  # noqa: E402
                                move_breakpoint, noise_owners, periodic_resample, phase_noise_dbc, phase_shift, referred_densities, resume_ngspice,
                                run_ngspice, spice_lines, spice_number, subcircuits)

TARGET_HZ = 1.8e9
OFFSET_HZ = 1e6
CURVE_OFFSETS_HZ = (1e5, 3e5, 1e6, 3e6, 1e7)
PHASES = 16
MIRROR_SIGN = {"tank": -1, "tail": 1}
FINE_PHASES = 256
CHARGE = 5e-15
SETTLE = 40e-9
# Read the phase 80 to 100 ns after each pulse, because the varactor gates settle with a time constant near 30 ns
# and carry part of it
AFTER = 100e-9
READ_FROM = 80e-9
STEP = 2e-12
# Stop the shared settle 1 ns before the first pulse, so that every resumed run shows two cycles to compare with the reference
SNAPSHOT_LEAD = 1e-9
# A resistor from ground to ground stamps nothing, and its model is one that a resumed run can change. ngspice sets up
# a loaded snapshot's devices at 27 C, and a model change is what makes it redo them at the run's temperature.
TEMPERATURE_SYNC = "rtemperature 0 0 1 temperature_sync\n.model temperature_sync r tc1=0\n"
# Largest difference from the reference run before the pulse of a resumed run
RESUME_TOLERANCE = 1e-3

# Tie settle low, as after the first window
PORT_NETS = {"vdd": "vdd", "vss": "0", "iref": "iref", "en": "en", "settle": "0", "vtune": "vtune", "outp": "outp", "outn": "outn",
             **{f"code{bit}": f"code{bit}" for bit in range(5)}}
TANK_LOAD = Path(__file__).resolve().parent / "tank_load.inc"
FIXTURE = """
vsupply vdd 0 {vdd}
ireference iref 0 dc 200u
vtune_src vtune_drive 0 VTUNE_LEVEL
rtune vtune_drive vtune 1k
venable enable_source 0 {vdd}
renable enable_source en 1k
CODE_LINES
CORE_LINE
xinductor outp outn honlo_inductor
"""
PUSH_STEP = 200e-6
# Guess the calibrated code from code 16 with the bank's step near it, about 0.6% a code
CODE_STEP = 0.006


def say(text):
    print(text, flush=True)


class Core:
    """The core's devices and places by connectivity, and its closed and open-loop copies."""

    def __init__(self, netlist):
        self.definitions = subcircuits(netlist)
        if "honlo_core" not in self.definitions:
            raise MeasureError("the netlist has no subcircuit honlo_core")
        self.ports, self.body = self.definitions["honlo_core"]
        missing = [port for port in self.ports if port not in PORT_NETS]
        if missing or len(self.ports) != len(PORT_NETS):
            raise MeasureError(f"honlo_core has ports {' '.join(self.ports)}, not those the bench drives")

        # Find the pairs and the tail node
        # Take the blocks and their loads, and none of the bench's sources and resistors
        blocks = [line for line in spice_lines(self.fixture("honlo_core", "") + TANK_LOAD.read_text()) if line.startswith("x")]
        self.leaves = flatten(blocks, self.definitions)
        self.pairs = [leaf for leaf in self.leaves if leaf[0].startswith("xcore.") and leaf[1] == "mos"
                      and {leaf[3][0], leaf[3][1]} == {"outp", "outn"}]
        sources = {leaf[3][2] for leaf in self.pairs if "pfet" in leaf[2]}
        if len(self.pairs) < 4 or len(sources) != 1 or any(leaf[0].count(".") != 1 for leaf in self.pairs):
            raise MeasureError(f"no cross-coupled pairs with one PMOS source node at the top of honlo_core: {self.pairs}")
        self.tail = sources.pop()
        if not self.tail.startswith("xcore."):
            raise MeasureError(f"the tail node {self.tail} is a port of honlo_core")

        # Place every device
        self.places = assign_places(self.leaves, {"outp", "outn"}, {self.tail}, {"vdd", "0"})
        self.kinds = {leaf[0]: leaf[1] for leaf in self.leaves}

    def fixture(self, model, extra):
        nets = " ".join(PORT_NETS[port] for port in self.ports)
        return FIXTURE.replace("CORE_LINE", f"xcore {nets}{extra} {model}")

    def probes(self):
        """The core with its tail node as one more port, closed and with the pair gates held."""
        tail = self.tail.partition(".")[2]
        held = {leaf[0].partition(".")[2] for leaf in self.pairs}
        opened = []
        for line in self.body:
            words = line.split()
            if words[0] in held:
                words[2] = f"held_{words[2]}"
            opened.append(" ".join(words))
        closed = "\n".join(self.body)
        return (f".subckt honlo_core_probe {' '.join(self.ports)} {tail}\n{closed}\n.ends honlo_core_probe\n"
                f".subckt honlo_core_open {' '.join(self.ports)} {tail} held_outp held_outn\n" + "\n".join(opened) +
                "\n.ends honlo_core_open\n")

    def count(self, place):
        """Devices of a place by kind."""
        found = {}
        for device, where in self.places.items():
            if where == place:
                found[self.kinds[device]] = found.get(self.kinds[device], 0) + 1
        return found


def code_lines(code):
    lines = ["vhigh bit_high 0 {vdd}"]
    for bit in range(5):
        level = "bit_high" if code >> bit & 1 else "0"
        lines.append(f"rbit{bit} {level} code{bit} 1k")
    return "\n".join(lines)


class Runner:
    def __init__(self, folder, header, netlist, core, vtune="{vdd/2}"):
        self.folder, self.header, self.netlist, self.core, self.vtune, self.count = folder, header, netlist, core, vtune, 0
        self.probe = core.probes()

    def body(self, code, opened=None, extra=""):
        """The bench around the closed core, or around the open core with its pair gates held."""
        if opened is None:
            core = self.core.fixture("honlo_core_probe", " tail_node")
        else:
            core = self.core.fixture("honlo_core_open", " tail_node held_outp held_outn")
            core += f"vheld_p held_outp 0 dc {opened[0]:.6f}\nvheld_n held_outn 0 dc {opened[1]:.6f}\n"
        core = core.replace("CODE_LINES", code_lines(code)).replace("VTUNE_LEVEL", self.vtune)
        return core + f".include \"{TANK_LOAD}\"\n" + extra

    def circuit(self, name, body):
        """Title, corner header, netlist, probe and bench of one run."""
        return f"Honlo phase noise {name}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n{self.probe}\n{body}\n"

    def run(self, name, body, control):
        """Run one deck and return its log, failing on any error."""
        self.count += 1
        return run_ngspice(self.folder, name, self.circuit(name, body) + f".control\nset num_threads=1\n{control}\n.endc\n.end\n")

    def resume(self, name, body, snapshot, commands):
        """Load one circuit into a snapshot, run the commands and return the log, failing on any error."""
        self.count += 1
        return resume_ngspice(self.folder, name, self.circuit(name, body) + ".save outp outn tail_node\n.end\n", snapshot, commands)


def waveform(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 * columns:
        raise MeasureError(f"{path.name} does not hold {columns} vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def oscillate(runner, code, tag, injection="", extra_save=""):
    """Transient from a small imbalance; returns time and the differential voltage."""
    body = runner.body(code, extra=injection + "\n.ic v(outp)=0.9 v(outn)=0.8\n")
    stop = SETTLE + AFTER
    # Save the probes before the run, because wrdata of an unsaved device probe writes its last value only
    control = (f"save outp outn tail_node {extra_save}\ntran {STEP} {stop} 0 {STEP}\nlinearize\n"
               f"wrdata {tag}.dat v(outp)-v(outn) v(tail_node) {extra_save}\n")
    runner.run(tag, body, control)
    return waveform(runner.folder / f"{tag}.dat", 2 + len(extra_save.split()))


def settle(runner, code, corner, count):
    """Snapshot of the transient after its first count points, with the first pulse's corner pending, and its time."""
    body = runner.body(code, extra=f"\niinject outn outp pwl(0 0 {corner} 0)\n{TEMPERATURE_SYNC}\n.ic v(outp)=0.9 v(outn)=0.8\n")
    # Stop after a count of points, because a stop at a time adds a breakpoint there and moves every later step
    control = (f"save outp outn tail_node\nstop after {count}\ntran {STEP} {SETTLE + AFTER} 0 {STEP}\n"
               f"print vecmax(time)\nsnsave settle.snap\n")
    log = runner.run("settle", body, control)
    match = re.search(r"(?m)^vecmax\(time\)\s*=\s*(\S+)", log)
    path = runner.folder / "settle.snap"
    if not match or not path.is_file():
        raise MeasureError("the settle run wrote no snapshot")
    return path.read_bytes(), float(match[1])


def resumed_injection(runner, code, tag, pulse, snapshot, peak, reference, window):
    """Injection run resumed from the settled state; returns time and the differential voltage after the snapshot."""
    # Leave out the initial condition, because ngspice applies it again on a resume
    body = runner.body(code, extra=pulse + TEMPERATURE_SYNC)

    # Change the temperature model first, which has ngspice redo every device at the snapshot's temperature
    commands = ["altermod temperature_sync tc1 = 0", "resume", f"print vecmin(abs(time - {peak}))", "linearize",
                f"wrdata {tag}.dat v(outp)-v(outn) v(tail_node)"]
    log = runner.resume(tag, body, snapshot, commands)

    # Check that the run stepped onto the pulse's peak, as a run from the start does
    match = re.search(r"(?m)^vecmin\(.*=\s*(\S+)", log)
    if not match or not float(match[1]) < 1e-18:
        raise MeasureError(f"{tag} did not step onto its pulse's peak at {peak} s")

    # Keep the points after the snapshot, and check them against the reference run up to the pulse
    time, (differential, _) = waveform(runner.folder / f"{tag}.dat", 2)
    kept = time > window[0]
    before = kept & (time < window[1])
    gap = np.max(np.abs(differential[before] - np.interp(time[before], *reference))) if np.any(before) else np.inf
    if not gap < RESUME_TOLERANCE:
        raise MeasureError(f"{tag} leaves the reference run by {gap:.3g} V before its pulse")
    return time[kept], differential[kept]


def nearest_code(measure, first=16, step=CODE_STEP):
    """Code whose frequency is nearest the target, from a guess and a walk to the two codes either side of it.

    measure(code) gives a code's frequency, which must fall as the code rises. The guess comes from the
    first code's frequency and the bank's step, and the walk then measures one code at a time."""
    found = {}

    def at(code):
        if code not in found:
            found[code] = measure(code)
            ordered = [found[key] for key in sorted(found)]
            if any(later >= earlier for earlier, later in zip(ordered, ordered[1:])):
                raise MeasureError(f"the frequency does not fall as the code rises: {found}")
        return found[code]

    # Guess from the first code
    if not at(first) > 0:
        raise MeasureError(f"code {first} gives a frequency of {found[first]}")
    guess = first + round(np.log(found[first] / TARGET_HZ) / step)
    code = min(max(guess, 0), 31)

    # Walk to the pair of codes either side of the target
    while True:
        if at(code) >= TARGET_HZ:
            if code == 31:
                return code, found
            if at(code + 1) < TARGET_HZ:
                pair = (code, code + 1)
                break
            code += 1
        else:
            if code == 0:
                return code, found
            if at(code - 1) >= TARGET_HZ:
                pair = (code - 1, code)
                break
            code -= 1

    # Take the nearer of the pair
    return min(pair, key=lambda candidate: abs(found[candidate] - TARGET_HZ)), found


def code_run(runner, code, probes):
    """Free run at one code with the probes saved, and its frequency."""
    run = oscillate(runner, code, f"code{code}", extra_save=probes)
    time, (differential, *_) = run
    return run, frequency(time, differential, SETTLE - 15e-9)


def find_code(runner, probes):
    """The code nearest the target, as the calibration finds it, with the run at that code."""
    runs = {}

    def measure(code):
        runs[code], value = code_run(runner, code, probes)
        say(f"phase_noise: code {code} runs at {value / 1e9:.4f} GHz")
        return value

    code, found = nearest_code(measure)
    return code, found[code], runs[code]


def read_raw(path):
    """Vectors of an ASCII raw file at its first point."""
    parts = re.split(r"(?m)^(?:Variables|Values):", path.read_text())
    if len(parts) != 3:
        raise MeasureError(f"{path.name} is not an ASCII raw file")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", parts[1])
    values = [float(word.split(",")[0]) for word in parts[2].split()[1:len(names) + 1]]
    if len(values) != len(names) or not names:
        raise MeasureError(f"{path.name} does not hold {len(names)} values")
    return dict(zip(names, values))


def noise_plot(runner, code, held, frequency_hz, place):
    """Noise density of each device of a place, in A^2/Hz, at a test current there, with the loop open."""
    nodes, output = {"tank": ("outp outn", "v(outp,outn)"), "tail": ("vdd tail_node", "v(tail_node)")}[place]
    body = runner.body(code, opened=held, extra=f"itest {nodes} dc 0 ac 1\n")
    tag = f"noise_{place}_{frequency_hz:.0f}"
    control = (f"set filetype=ascii\nnoise {output} itest lin 2 {frequency_hz} {1.001 * frequency_hz} 1\n"
               f"setplot noise1\nwrite {tag}.raw\n")
    runner.run(tag, body, control)
    vectors = read_raw(runner.folder / f"{tag}.raw")

    # Take every device of the simulated blocks, and none of the bench's sources
    blocks = tuple(sorted({device.partition(".")[0] for device in runner.core.places}))
    found = referred_densities(vectors, blocks)
    owners = noise_owners(found, runner.core.places)
    densities = {}
    for name, density in found.items():
        if runner.core.places[owners[name]] == place:
            densities[owners[name]] = densities.get(owners[name], 0.0) + density

    # Check that every noisy device of the place made noise
    silent = [device for device, where in runner.core.places.items()
              if where == place and runner.core.kinds[device] in NOISY and device not in densities]
    if silent:
        raise MeasureError(f"{', '.join(silent)} made no noise in {tag}")
    return densities


def operating_point(runner, code, probes):
    """Tank voltages and the pairs' transconductance at the closed core's operating point."""
    names = ["v(outp)", "v(outn)"] + probes
    log = runner.run("operating_point", runner.body(code), "op\n" + "\n".join(f"print {name}" for name in names))
    values = []
    for name in names:
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        if not match:
            raise MeasureError(f"{name} was not printed at the operating point")
        values.append(float(match[1]))
    if min(values[2:]) <= 0 or abs(values[0] - values[1]) > 0.02:
        raise MeasureError(f"the operating point is not the balanced one: {dict(zip(names, values))}")
    return values[:2], values[2:]


def pushing(runner, code):
    """Frequency change per change of tail current, from a current added to the tail node, and the mean frequency."""
    found = []
    for sign, tag in ((1, "push_up"), (-1, "push_down")):
        time, (differential, _) = oscillate(runner, code, tag, injection=f"\nipush vdd tail_node dc {sign * PUSH_STEP:.6e}\n")
        found.append(frequency(time, differential, SETTLE + AFTER - 40e-9))
    return (found[0] - found[1]) / (2 * PUSH_STEP), (found[0] + found[1]) / 2


def offset_curve(white, baseband):
    """Phase noise in dBc/Hz at each offset, from white terms and the baseband terms read at that offset.

    white holds (density, ISF RMS) pairs, and baseband maps each offset to its (density, ISF mean) pairs."""
    if not white or not baseband:
        raise MeasureError("the curve needs white terms and baseband terms at one offset at least")
    return {offset: phase_noise_dbc(offset, list(white) + list(terms)) for offset, terms in sorted(baseband.items())}


def curve_name(offset):
    """Figure name of the curve at an offset, such as pn_300khz_dbc."""
    if offset >= 1e6 and offset % 1e6 == 0:
        return f"pn_{offset / 1e6:.0f}mhz_dbc"
    if offset >= 1e3 and offset % 1e3 == 0:
        return f"pn_{offset / 1e3:.0f}khz_dbc"
    raise MeasureError(f"no figure name for an offset of {offset} Hz")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    say(f"phase_noise: corner {os.environ.get('SIGNOFF_CORNER', '?')}, an estimate from .noise and impulse injection")

    # Place every device of the simulated blocks
    core = Core(Path(netlist_path).read_text())
    runner = Runner(folder, header, netlist_path, core)
    say(f"phase_noise: pairs {', '.join(leaf[0] for leaf in core.pairs)}, tail node {core.tail}")
    for place in ("tank", "tail"):
        counted = core.count(place)
        say(f"phase_noise: {place} place holds {sum(counted.values())} devices: "
            + ", ".join(f"{number} {kind}" for kind, number in sorted(counted.items())))
        say(f"devices_{place} = {sum(number for kind, number in counted.items() if kind in NOISY)}")
    say(f"phase_noise: tail place: {', '.join(sorted(device for device, where in core.places.items() if where == 'tail'))}")

    # Calibrated code, or the code that the noise sweep sets
    # Save the pairs' transconductance in every code run, so that the run at the chosen code is the reference
    probes = [f"@m.{leaf[0]}.m{leaf[2]}[gm]" for leaf in core.pairs]
    chosen = os.environ.get("SIGNOFF_CODE")
    if chosen is None:
        code, f0, reference = find_code(runner, " ".join(probes))
        say(f"phase_noise: calibrated code {code} at {f0 / 1e9:.4f} GHz")
    else:
        code = int(float(chosen))
        if not 0 <= code <= 31 or code != float(chosen):
            raise MeasureError(f"the code {chosen} is not a bank code")
        reference, f0 = code_run(runner, code, " ".join(probes))
        say(f"phase_noise: code {code}, set by the sweep, at {f0 / 1e9:.4f} GHz")

    # Densities from .noise at the biased core with its cross-coupling open
    held, gm_op = operating_point(runner, code, probes)
    say(f"phase_noise: pair gates held at {held[0]:.4f} and {held[1]:.4f} V in the open-loop .noise runs")
    plots = [
        ("white", noise_plot(runner, code, held, f0, "tank"), "tank", True),
        ("flicker", noise_plot(runner, code, held, OFFSET_HZ, "tank"), "tank", False),
        ("white", noise_plot(runner, code, held, 2 * f0, "tail"), "tail", True),
        ("flicker", noise_plot(runner, code, held, OFFSET_HZ, "tail"), "tail", False),
    ]

    # Reference run with the pairs' transconductance
    time, vectors = reference
    differential, gms = vectors[0], vectors[2:]
    period = 1 / f0

    # Check that each pair device's transconductance follows the cycle
    cycle = (time > SETTLE - period) & (time <= SETTLE)
    for leaf, gm in zip(core.pairs, gms):
        if not np.ptp(gm[cycle]) > 0.1 * np.max(np.abs(gm[cycle])):
            raise MeasureError(f"the transconductance of {leaf[0]} does not vary over the cycle")
    reference_edges = crossings(time, differential)
    start = reference_edges[reference_edges > SETTLE - 2 * period][0]
    late = time > SETTLE - 5e-9
    amplitude = (np.max(differential[late]) - np.min(differential[late])) / 2
    say(f"amplitude_v = {amplitude:.4f}")

    # Pushing by the tail current
    push, _ = pushing(runner, code)
    say(f"pushing_mhz_per_ma = {push / 1e9:.4f}")

    # Settle once up to 1 ns before the first pulse
    # Every injection run is the same as the others up to its pulse, so each one resumes from this snapshot. The
    # snapshot holds ngspice's table of breakpoints, whose one pending entry is the first pulse's first corner,
    # and that entry is moved to each phase's own corner for its runs.
    moments = start + period * np.arange(PHASES // 2 + 1) / PHASES
    corners = [f"{moment:.6e}" for moment in moments]
    state, paused = settle(runner, code, corners[0], int((moments[0] - SNAPSHOT_LEAD) / STEP))
    if not 0 < paused < moments[0] - SNAPSHOT_LEAD / 2:
        raise MeasureError(f"the settle run stopped at {paused:g} s, not before the first pulse at {moments[0]:g} s")
    window = (paused + 2 * STEP, moments[0])

    # Inject charge of both signs at equal phases of the first half cycle, across the tank and into the tail
    # Inject at half of the phases and mirror the rest, because the balanced core is its own mirror image half
    # a cycle later. One more phase, the first of the second half, checks that symmetry on the drawn core.
    measured = {"tank": [], "tail": []}
    nodes = {"tank": ("outn", "outp"), "tail": ("0", "tail_node")}
    width = 4e-12
    for index, moment in enumerate(moments):
        snapshot = f"settle_{index}.snap"
        (runner.folder / snapshot).write_bytes(move_breakpoint(state, spice_number(corners[0]), spice_number(corners[index])))
        for place, (low, high) in nodes.items():
            shifts = []
            for sign, tag in ((1, "positive"), (-1, "negative")):
                pulse = (f"\niinject {low} {high} pwl(0 0 {corners[index]} 0 {moment + width / 2:.6e} "
                         f"{2 * sign * CHARGE / width:.6e} {moment + width:.6e} 0)\n")
                time_hit, hit = resumed_injection(runner, code, f"inject_{place}_{index}_{tag}", pulse, snapshot,
                                                  f"{moment + width / 2:.6e}", (time, differential), window)
                shifts.append(phase_shift(reference_edges, crossings(time_hit, hit), period, moment + READ_FROM))
            measured[place].append(injection_isf(shifts[0], shifts[1], CHARGE))
        say(f"phase_noise: phase {index + 1} of {PHASES // 2 + 1}, tank {measured['tank'][-1]:.4g} rad/C, "
            f"tail {measured['tail'][-1]:.4g} rad/C")

    # Mirror the second half cycle
    isf = {place: mirrored_period(measured[place][:PHASES // 2], MIRROR_SIGN[place]) for place in measured}
    for place in ("tank", "tail"):
        error = mirror_error(measured[place][PHASES // 2], isf[place][PHASES // 2], isf[place])
        say(f"isf_mirror_{place}_pct = {error:.2f}")

    # Noise modulation of each pair device, from its transconductance over the cycle
    phases = start + period * np.arange(FINE_PHASES) / FINE_PHASES
    modulation = {leaf[0]: np.sqrt(np.maximum(np.interp(phases, time, gm), 0) / op)
                  for leaf, gm, op in zip(core.pairs, gms, gm_op)}

    # Carry each ISF to the fine grid
    fine = {place: periodic_resample(values, FINE_PHASES) for place, values in isf.items()}
    sources = [(band, densities, fine[place], white) for band, densities, place, white in plots]

    # Weight each device by its effective ISF
    terms, shares, expanded = [], {}, []
    for band, densities, place_isf, white in sources:
        for device, density in densities.items():
            rms, mean = isf_figures(place_isf, modulation.get(device))
            weight = rms if white else mean
            terms.append((density, weight))
            expanded.append((band, device, place_isf, white))
            shares[(device, band)] = (density, density * weight ** 2)

    # Print the estimate and every share above 0.1%
    estimate = phase_noise_dbc(OFFSET_HZ, terms)
    total = sum(share for _, share in shares.values())
    for (device, band), (density, share) in sorted(shares.items(), key=lambda item: -item[1][1]):
        if share >= 1e-3 * total:
            say(f"phase_noise: share {100 * share / total:5.1f}% {device} {band} ({core.places[device]}, {density:.3e} A^2/Hz)")
    for place in ("tank", "tail"):
        for band in ("white", "flicker"):
            part = sum(share for (device, kind), (_, share) in shares.items() if kind == band and core.places[device] == place)
            say(f"share_{place}_{band}_pct = {100 * part / total:.2f}")
    tank_rms, _ = isf_figures(isf["tank"])
    _, tail_dc = isf_figures(isf["tail"])
    say(f"isf_tank_rms = {tank_rms:.4e}")
    say(f"isf_tail_dc = {tail_dc:.4e}")
    say(f"code = {code}")
    say(f"f_ghz = {f0 / 1e9:.5f}")
    say(f"pn_1mhz_dbc = {estimate:.2f}")

    # Read the baseband densities again at each offset of the curve
    white = [(density, isf_figures(fine[place], modulation.get(device))[0])
             for band, densities, place, is_white in plots if is_white for device, density in densities.items()]
    baseband = {OFFSET_HZ: [term for term, (_, _, _, is_white) in zip(terms, expanded) if not is_white]}
    for offset in CURVE_OFFSETS_HZ:
        if offset != OFFSET_HZ:
            terms_here = []
            for place in ("tank", "tail"):
                for device, density in noise_plot(runner, code, held, offset, place).items():
                    terms_here.append((density, isf_figures(fine[place], modulation.get(device))[1]))
            baseband[offset] = terms_here
    curve = offset_curve(white, baseband)
    if abs(curve[OFFSET_HZ] - estimate) > 1e-6:
        raise MeasureError(f"the curve gives {curve[OFFSET_HZ]:.4f} dBc/Hz at 1 MHz against the estimate's {estimate:.4f}")
    for offset, value in curve.items():
        if offset != OFFSET_HZ:
            say(f"{curve_name(offset)} = {value:.2f}")
    say(f"phase_noise: an estimate from {runner.count} ngspice runs on {netlist_path}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"phase_noise: failed: {error}", file=sys.stderr)
        sys.exit(1)
