"""Honlo phase-noise estimate"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from oscillator_measure import MeasureError, crossings, device_noise, frequency, injection_isf, isf_figures, periodic_resample, phase_noise_dbc, phase_shift  # noqa: E402

TARGET_HZ = 1.8e9
OFFSET_HZ = 1e6
PHASES = 16
FINE_PHASES = 256
CHARGE = 5e-15
SETTLE = 40e-9
# Read the phase 40 to 60 ns after each pulse, because the varactor gates settle for about 40 ns and carry part of it
AFTER = 60e-9
READ_FROM = 40e-9
STEP = 2e-12

FIXTURE = """
vsupply vdd 0 {vdd}
ireference iref 0 dc 200u
vtune_src vtune_drive 0 {vdd/2}
rtune vtune_drive vtune 1k
venable enable_source 0 {vdd}
renable enable_source en 1k
CODE_LINES
xcore vdd 0 iref en vtune outp outn code4 code3 code2 code1 code0 TAIL_PORT honlo_core_probe
xinductor outp outn honlo_inductor
.include "TANK_LOAD"
""".replace("TANK_LOAD", str(Path(__file__).resolve().parent / "tank_load.inc"))


def say(text):
    print(text, flush=True)


def core_devices(netlist):
    """Pair devices, the PMOS pair's source node and the tail mirror of honlo_core, by their connections."""
    match = re.search(r"(?ims)^\.subckt\s+honlo_core\s+([^\n]*)\n(.*?)^\.ends", netlist.replace("\n+", " "))
    if not match:
        raise MeasureError("the netlist has no subcircuit honlo_core")
    devices = []
    for line in match[2].split("\n"):
        words = line.split()
        if len(words) >= 6 and words[0][0].lower() in "xm" and "fet" in words[5].lower():
            devices.append((words[0], words[1].lower(), words[2].lower(), words[3].lower(), words[5].lower()))
    pairs = [device for device in devices if {device[1], device[2]} == {"outp", "outn"}]
    sources = {device[3] for device in pairs if "pfet" in device[4]}
    if len(pairs) < 4 or len(sources) != 1:
        raise MeasureError(f"no cross-coupled pairs with one PMOS source node in honlo_core: {pairs}")
    tail = sources.pop()
    gates = {device[2] for device in devices if device[1] == tail and "pfet" in device[4]}
    mirror = [device[0] for device in devices if device[2] in gates and "pfet" in device[4]]
    if not mirror:
        raise MeasureError(f"no PMOS drives the tail node {tail}")
    return [(device[0], device[4]) for device in pairs], tail, mirror


def probe_netlist(netlist, tail):
    """The core again, under another name, with its tail node as one more port."""
    match = re.search(r"(?ims)^\.subckt\s+honlo_core\s+([^\n]*)\n(.*?)^\.ends\s*\S*", netlist.replace("\n+", " "))
    return f".subckt honlo_core_probe {match[1]} {tail}\n{match[2]}.ends honlo_core_probe\n"


def code_lines(code):
    lines = ["vhigh bit_high 0 {vdd}"]
    for bit in range(5):
        level = "bit_high" if code >> bit & 1 else "0"
        lines.append(f"rbit{bit} {level} code{bit} 1k")
    return "\n".join(lines)


class Runner:
    def __init__(self, folder, header, netlist, probe):
        self.folder, self.header, self.netlist, self.probe, self.count = folder, header, netlist, probe, 0

    def run(self, name, body, control):
        """Run one deck and return its log, failing on any error."""
        self.count += 1
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"Honlo phase noise {name}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n"
                        f"{self.probe}\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True, timeout=1200)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|singular matrix", log):
            raise MeasureError(f"ngspice failed on {name}; see {name}.log")
        return log


def waveform(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 * columns:
        raise MeasureError(f"{path.name} does not hold {columns} vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def oscillate(runner, code, tag, injection="", extra_save=""):
    """Transient from a small imbalance; returns time and the differential voltage."""
    body = FIXTURE.replace("CODE_LINES", code_lines(code)).replace("TAIL_PORT", "tail_node") + injection
    body += "\n.ic v(outp)=0.9 v(outn)=0.8\n"
    stop = SETTLE + AFTER
    # Save the probes before the run, because wrdata of an unsaved device probe writes its last value only
    control = (f"save outp outn tail_node {extra_save}\ntran {STEP} {stop} 0 {STEP}\nlinearize\n"
               f"wrdata {tag}.dat v(outp)-v(outn) v(tail_node) {extra_save}\n")
    runner.run(tag, body, control)
    return waveform(runner.folder / f"{tag}.dat", 2 + len(extra_save.split()))


def find_code(runner):
    """Bisect the bank for the code nearest the target, as the calibration does."""
    measured = {}

    def measure(code):
        if code not in measured:
            time, (differential, _) = oscillate(runner, code, f"code{code}")
            measured[code] = frequency(time, differential, SETTLE - 15e-9)
            say(f"phase_noise: code {code} runs at {measured[code] / 1e9:.4f} GHz")
        return measured[code]

    code = 16
    for step in (8, 4, 2, 1):
        code += step if measure(code) >= TARGET_HZ else -step
    code = min(max(code, 0), 31)
    neighbour = code + 1 if measure(code) >= TARGET_HZ else code - 1
    if 0 <= neighbour <= 31 and abs(measure(neighbour) - TARGET_HZ) < abs(measure(code) - TARGET_HZ):
        code = neighbour
    return code, measured[code]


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


def noise_plot(runner, code, frequency_hz, place, devices):
    """Noise density of each device, in A^2/Hz, referred to a test current at the place."""
    nodes, output = {"tank": ("outp outn", "v(outp,outn)"), "tail": ("vdd tail_node", "v(tail_node)")}[place]
    body = FIXTURE.replace("CODE_LINES", code_lines(code)).replace("TAIL_PORT", "tail_node") + f"\nitest {nodes} dc 0 ac 1\n"
    tag = f"noise_{place}_{frequency_hz:.0f}"
    control = (f"set filetype=ascii\nnoise {output} itest lin 2 {frequency_hz} {1.001 * frequency_hz} 1\n"
               f"setplot noise1\nwrite {tag}.raw\n")
    runner.run(tag, body, control)
    vectors = read_raw(runner.folder / f"{tag}.raw")
    transfer = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    # Take every device of the core, inductor and buffer, and none of the bench's sources
    found = device_noise(vectors, ("xcore", "xinductor", "xbuffer"))
    densities = {device: (value / transfer) ** 2 for device, value in found.items() if devices(device)}
    if not densities:
        raise MeasureError(f"no device noise in {tag}")
    return densities


def operating_gm(runner, code, probes):
    body = FIXTURE.replace("CODE_LINES", code_lines(code)).replace("TAIL_PORT", "tail_node")
    control = "op\n" + "\n".join(f"print {probe}" for probe in probes)
    log = runner.run("operating_point", body, control)
    values = [float(value) for value in re.findall(r"(?m)^@\S+\s*=\s*(\S+)", log)]
    if len(values) != len(probes) or min(values) <= 0:
        raise MeasureError("the pairs' operating transconductance was not printed")
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    netlist = Path(netlist_path).read_text()
    say(f"phase_noise: corner {os.environ.get('SIGNOFF_CORNER', '?')}, an estimate from .noise and impulse injection")

    # Find the devices and expose the tail
    pairs, tail, mirror = core_devices(netlist)
    runner = Runner(folder, header, netlist_path, probe_netlist(netlist, tail))
    say(f"phase_noise: pairs {', '.join(name for name, _ in pairs)}, tail node {tail}, mirror {', '.join(mirror)}")

    # Calibrated code
    code, f0 = find_code(runner)
    say(f"phase_noise: calibrated code {code} at {f0 / 1e9:.4f} GHz")

    # Reference run with the pairs' transconductance
    probes = [f"@m.xcore.{name}.m{kind}[gm]" for name, kind in pairs]
    time, vectors = oscillate(runner, code, "reference", extra_save=" ".join(probes))
    differential, gms = vectors[0], vectors[2:]
    period = 1 / frequency(time, differential, SETTLE - 15e-9)

    # Check that each pair device's transconductance follows the cycle
    cycle = (time > SETTLE - period) & (time <= SETTLE)
    for (name, _), gm in zip(pairs, gms):
        if not np.ptp(gm[cycle]) > 0.1 * np.max(np.abs(gm[cycle])):
            raise MeasureError(f"the transconductance of {name} does not vary over the cycle")
    reference_edges = crossings(time, differential)
    start = reference_edges[reference_edges > SETTLE - 2 * period][0]
    late = time > SETTLE - 5e-9
    amplitude = (np.max(differential[late]) - np.min(differential[late])) / 2
    say(f"amplitude_v = {amplitude:.4f}")

    # Inject charge of both signs at equal phases, across the tank and into the tail
    isf = {"tank": [], "tail": []}
    nodes = {"tank": ("outn", "outp"), "tail": ("0", "tail_node")}
    width = 4e-12
    for index in range(PHASES):
        moment = start + period * index / PHASES
        for place, (low, high) in nodes.items():
            shifts = []
            for sign, tag in ((1, "positive"), (-1, "negative")):
                pulse = (f"\niinject {low} {high} pwl(0 0 {moment:.6e} 0 {moment + width / 2:.6e} "
                         f"{2 * sign * CHARGE / width:.6e} {moment + width:.6e} 0)\n")
                time_hit, (hit, _) = oscillate(runner, code, f"inject_{place}_{index}_{tag}", injection=pulse)
                shifts.append(phase_shift(reference_edges, crossings(time_hit, hit), period, moment + READ_FROM))
            isf[place].append(injection_isf(shifts[0], shifts[1], CHARGE))
        say(f"phase_noise: phase {index + 1} of {PHASES}, tank {isf['tank'][-1]:.4g} rad/C, tail {isf['tail'][-1]:.4g} rad/C")

    # Noise modulation of each pair device, from its transconductance over the cycle
    phases = start + period * np.arange(FINE_PHASES) / FINE_PHASES
    gm_op = operating_gm(runner, code, probes)
    modulation = {name.lower(): np.sqrt(np.maximum(np.interp(phases, time, gm), 0) / op)
                  for (name, _), gm, op in zip(pairs, gms, gm_op)}

    # Densities from .noise at the biased core
    in_mirror = lambda device: any(f".{name.lower()}." in device.lower() + "." for name in mirror)
    in_tank = lambda device: not in_mirror(device)
    fine = {place: periodic_resample(values, FINE_PHASES) for place, values in isf.items()}
    sources = [
        ("white", noise_plot(runner, code, f0, "tank", in_tank), fine["tank"], True),
        ("flicker", noise_plot(runner, code, OFFSET_HZ, "tank", in_tank), fine["tank"], False),
        ("white", noise_plot(runner, code, 2 * f0, "tail", in_mirror), fine["tail"], True),
        ("flicker", noise_plot(runner, code, OFFSET_HZ, "tail", in_mirror), fine["tail"], False),
    ]

    # Weight each device by its effective ISF
    terms, shares = [], {}
    for band, densities, place_isf, white in sources:
        for device, density in densities.items():
            pair = next((name for name in modulation if f".{name}." in device.lower() + "."), None)
            rms, mean = isf_figures(place_isf, modulation[pair] if pair else None)
            weight = rms if white else mean
            terms.append((density, weight))
            shares[f"{device} {band}"] = density * weight ** 2

    # Print the estimate and the largest shares
    estimate = phase_noise_dbc(OFFSET_HZ, terms)
    total = sum(shares.values())
    for name, value in sorted(shares.items(), key=lambda item: -item[1])[:12]:
        say(f"phase_noise: share {100 * value / total:5.1f}% {name}")
    tank_rms, _ = isf_figures(isf["tank"])
    _, tail_dc = isf_figures(isf["tail"])
    say(f"isf_tank_rms = {tank_rms:.4e}")
    say(f"isf_tail_dc = {tail_dc:.4e}")
    say(f"code = {code}")
    say(f"f_ghz = {f0 / 1e9:.5f}")
    say(f"pn_1mhz_dbc = {estimate:.2f}")
    say(f"phase_noise: an estimate on the schematic from {runner.count} ngspice runs")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"phase_noise: failed: {error}", file=sys.stderr)
        sys.exit(1)
