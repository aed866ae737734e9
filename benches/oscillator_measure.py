"""Oscillator measurements"""

import re
import struct
import subprocess
from pathlib import Path

import numpy as np
from scipy.signal import resample

DEVICE_TOTAL = re.compile(r"^onoise[._]([a-z])\.(\S+)$")


class MeasureError(ValueError):
    pass


# Lines of an ngspice log that mean the run did not complete
NGSPICE_FAILURE = re.compile(r"(?im)^\s*error|timestep too small|singular matrix|no convergence")
# Lines of a snapshot load that mean the state was not restored
SNAPSHOT_FAILURE = re.compile(r"(?i)unable to read|but got \d+ for|size for vector")


def run_ngspice(folder, name, text, timeout=1200):
    """Write a deck, run it in batch and return its log, failing on any error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    return checked_log(folder, name, result, NGSPICE_FAILURE)


def checked_log(folder, name, result, *failures):
    """Write an ngspice run's log beside its deck and return it, failing on a non-zero exit or any failure line."""
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or any(failure.search(log) for failure in failures):
        raise MeasureError(f"ngspice failed on {name}; see {folder / name}.log")
    return log


def resume_ngspice(folder, name, circuit, snapshot, commands, timeout=1200):
    """Load a circuit into a transient snapshot, run commands after it and return the log, failing on any error.

    ngspice loads a snapshot only with no circuit in memory, which batch mode never allows, so the
    commands go to its pipe mode instead."""
    folder = Path(folder)
    (folder / f"{name}.cir").write_text(circuit)
    script = "\n".join(["set num_threads=1", f"snload {name}.cir {snapshot}", *commands, "quit"]) + "\n"
    (folder / f"{name}.cmd").write_text(script)
    result = subprocess.run(["ngspice", "-p"], cwd=folder, input=script, capture_output=True, text=True, timeout=timeout)
    return checked_log(folder, name, result, NGSPICE_FAILURE, SNAPSHOT_FAILURE)


SPICE_NUMBER = re.compile(r"^([+-]?)(\d*)(?:\.(\d*))?(?:[eE]([+-]?\d+))?$")


def spice_number(text):
    """Value of a plain number as ngspice's netlist parser reads it.

    The parser scales the integer of all the digits by a power of ten, which differs from a correctly
    rounded reading in the last bit of about one number in 150. A pulse corner must match ngspice's
    own value to be found in its table of breakpoints."""
    match = SPICE_NUMBER.match(text.strip())
    if not match or not (match[2] or match[3]):
        raise MeasureError(f"{text!r} is not a plain number")
    digits = match[2] + (match[3] or "")
    exponent = int(match[4] or 0) - len(match[3] or "")
    return (-1.0 if match[1] == "-" else 1.0) * float(int(digits)) * 10.0 ** exponent


def move_breakpoint(snapshot, old, new):
    """Bytes of an ngspice transient snapshot with its pending breakpoint at old moved to new.

    A snapshot is a row of blocks, each a 4-byte length and its bytes, and the table of
    breakpoints is the block of two doubles, the next breakpoint and the stop time. The table
    must hold old exactly and nothing else must, so that a garbled snapshot fails."""
    snapshot = bytes(snapshot)
    position, found = 0, []
    while position < len(snapshot):
        if position + 4 > len(snapshot):
            raise MeasureError("the snapshot ends inside a block length")
        length = struct.unpack_from("<i", snapshot, position)[0]
        position += 4
        if length < 0 or position + length > len(snapshot):
            raise MeasureError("the snapshot holds a block that runs past its end")
        if length == 16 and struct.unpack_from("<d", snapshot, position)[0] == old:
            found.append(position)
        position += length
    if len(found) != 1:
        raise MeasureError(f"the snapshot holds {len(found)} breakpoint tables at {old!r} in place of one")
    stop = struct.unpack_from("<d", snapshot, found[0] + 8)[0]
    if not old < stop or not new < stop:
        raise MeasureError(f"the breakpoints {old!r} and {new!r} do not come before the stop time {stop!r}")
    return snapshot[:found[0]] + struct.pack("<d", new) + snapshot[found[0] + 8:]


def crossings(time, value, level=0.0, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be two vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise from point to point")

    # Find sign changes in the chosen direction
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]

    # Interpolate inside each step
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, start, cycles=None):
    """Mean frequency over whole cycles of rising zero crossings after start."""
    edges = crossings(time, value)
    edges = edges[edges >= start]
    if cycles is not None:
        edges = edges[: cycles + 1]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_shift(reference_edges, disturbed_edges, period, after):
    """Phase gained by the disturbed waveform, in radians, from crossings after a time.

    A waveform that crosses earlier than the reference has gained phase, so the
    result is positive."""
    reference = np.asarray(reference_edges, dtype=float)
    disturbed = np.asarray(disturbed_edges, dtype=float)
    reference = reference[reference > after]
    if reference.size < 3 or disturbed.size < 3:
        raise MeasureError("too few crossings to compare phase")
    if not period > 0:
        raise MeasureError("the period must be positive")

    # Pair each reference edge with the nearest disturbed edge
    index = np.clip(np.searchsorted(disturbed, reference), 1, disturbed.size - 1)
    nearer = np.where(np.abs(disturbed[index - 1] - reference) < np.abs(disturbed[index] - reference), index - 1, index)
    lead = reference - disturbed[nearer]
    if np.max(np.abs(lead)) > period / 4:
        raise MeasureError("the disturbed waveform moved by more than a quarter period")
    return float(2 * np.pi * np.mean(lead[-3:]) / period)


def injection_isf(shift_positive, shift_negative, charge):
    """ISF sample in rad/C from the phase shifts of a positive and a negative injection.

    Half the difference keeps the part of the response that is odd in the charge. The
    pulse's breakpoints alone move ngspice's phase by a similar amount for either sign,
    and the difference cancels that."""
    values = np.asarray([shift_positive, shift_negative, charge], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a phase shift or the charge is not a number")
    if not charge > 0:
        raise MeasureError("the injected charge must be positive")
    return float((shift_positive - shift_negative) / (2 * charge))


def mirrored_period(half, sign):
    """Samples of a whole period from those of its first half, for a waveform with w(t + T/2) = sign w(t).

    A balanced differential oscillator is its own mirror image half a cycle later, so a
    differential injection sees sign -1 and a common-mode one sign +1."""
    half = np.asarray(half, dtype=float)
    if half.ndim != 1 or half.size < 4:
        raise MeasureError("half a period needs at least 4 samples")
    if not np.all(np.isfinite(half)):
        raise MeasureError("a sample is not a number")
    if sign not in (1, -1):
        raise MeasureError("the half-period sign must be 1 or -1")
    return np.concatenate((half, sign * half))


def mirror_error(measured, mirrored, whole):
    """Difference of a measured sample from its mirrored value, in percent of the period's RMS."""
    whole = np.asarray(whole, dtype=float)
    values = np.asarray([measured, mirrored], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(whole))) or whole.size < 8:
        raise MeasureError("the mirror check needs finite samples of a whole period")
    rms = float(np.sqrt(np.mean(whole ** 2)))
    if not rms > 0:
        raise MeasureError("the period is zero everywhere")
    return 100 * abs(values[0] - values[1]) / rms


def periodic_resample(samples, count):
    """Samples of one period at equal phases, taken again at count equal phases.

    The ISF is smooth, so its Fourier series carries it to the finer grid on which a
    sharp noise modulation is sampled."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasureError("a period needs at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not a number")
    if count < samples.size:
        raise MeasureError("the finer grid must hold at least as many phases")
    return resample(samples, count)


def isf_figures(phase_per_charge, modulation=None):
    """Root-mean-square and mean of an effective ISF sampled at equal phases, in rad/C.

    The ISF here is already divided by the largest charge swing, because it is measured
    as phase gained per injected charge. A noise modulation function, sampled at the
    same phases, multiplies it."""
    isf = np.asarray(phase_per_charge, dtype=float)
    if isf.ndim != 1 or isf.size < 8:
        raise MeasureError("an ISF needs at least 8 phases")
    if modulation is not None:
        modulation = np.asarray(modulation, dtype=float)
        if modulation.shape != isf.shape or np.any(modulation < 0):
            raise MeasureError("the modulation must be as long as the ISF and never negative")
        isf = isf * modulation
    if not np.all(np.isfinite(isf)):
        raise MeasureError("the ISF holds a value that is not a number")
    return float(np.sqrt(np.mean(isf ** 2))), float(np.mean(isf))


def phase_noise_dbc(offset, terms):
    """Phase noise at an offset from (density in A^2/Hz, effective ISF in rad/C) pairs.

    Each term adds density * isf^2 / (8 pi^2 offset^2), the form of the impulse
    sensitivity function for white and for up-converted noise."""
    if not offset > 0:
        raise MeasureError("the offset must be positive")
    total = 0.0
    for density, isf in terms:
        if not (np.isfinite(density) and density >= 0 and np.isfinite(isf)):
            raise MeasureError(f"a term has a density of {density} and an ISF of {isf}")
        total += density * isf ** 2 / (8 * np.pi ** 2 * offset ** 2)
    if total <= 0:
        raise MeasureError("no noise was given")
    return float(10 * np.log10(total))


def device_noise(vectors, instances):
    """Output noise density of each device inside the named instances, from ngspice's noise vectors.

    ngspice names a MOSFET's total onoise.m.PATH with parts PATH.id and so on, and a
    resistor's total onoise_r.PATH with parts PATH_thermal, so a total is a vector with parts.
    """
    names = sorted(vectors)
    prefixes = tuple(f"{instance}." for instance in instances)
    found = {}
    for name in names:
        match = DEVICE_TOTAL.match(name)
        if not match or not match[2].startswith(prefixes):
            continue
        if any(other.startswith((name + ".", name + "_")) for other in names):
            found[f"{match[1]}.{match[2]}"] = float(vectors[name])
    if not found:
        raise MeasureError(f"no device noise inside {', '.join(instances)}")
    return found


def referred_densities(vectors, instances):
    """Noise current density of each device, in A^2/Hz, at the test source of a .noise run.

    ngspice gives each device's output noise in V/sqrt(Hz), and the ratio of the output
    to the input noise spectrum is the transfer from the test current to the output."""
    try:
        transfer = float(vectors["onoise_spectrum"]) / float(vectors["inoise_spectrum"])
    except (KeyError, ZeroDivisionError) as error:
        raise MeasureError(f"the noise vectors hold no usable spectrum: {error}") from error
    if not (np.isfinite(transfer) and transfer > 0):
        raise MeasureError(f"the transfer to the output is {transfer}")
    return {device: (value / transfer) ** 2 for device, value in device_noise(vectors, instances).items()}


def spice_lines(text):
    """Statements of a SPICE text, lower case, with continuations joined and comments removed."""
    lines = []
    for line in text.lower().split("\n"):
        line = re.split(r"\s[$;]|^[$;]", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the text")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Ports and statements of each subcircuit in a SPICE text."""
    found, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside another")
            ports = [word for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(line)
    return found


def leaf_kind(model):
    """Kind of a kit device from its model name."""
    for part, kind in (("fet", "mos"), ("__res", "resistor"), ("__cap", "capacitor"), ("diode", "diode"), ("__ind", "inductor")):
        if part in model:
            return kind
    return None


def flatten(elements, definitions, prefix="", nets=None):
    """Leaf devices under element lines as (path, kind, model, nets), with nets named from the top.

    kind is mos, resistor, capacitor or diode for kit devices, and resistor, inductor,
    parasitic or source for plain elements. A MOS device's nets are drain, gate, source
    and body. Node 0 is global, and a block's own nets take its path as a prefix."""
    nets = nets or {}

    def rename(net):
        if net in nets:
            return nets[net]
        return net if net == "0" or not prefix else prefix + net

    leaves = []
    for line in elements:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("."):
            continue
        name = words[0]
        path = prefix + name
        if name[0] == "x":
            model = words[-1]
            terminals = [rename(net) for net in words[1:-1]]
            if model in definitions:
                ports, body = definitions[model]
                if len(ports) != len(terminals):
                    raise MeasureError(f"{path} gives {len(terminals)} nets to {model}, which has {len(ports)} ports")
                leaves += flatten(body, definitions, path + ".", dict(zip(ports, terminals)))
                continue
            kind = leaf_kind(model)
            if kind is None:
                raise MeasureError(f"{path} uses {model}, which is neither a subcircuit of the netlist nor a kit device")
            leaves.append((path, kind, model, terminals))
        elif name[0] == "m":
            leaves.append((path, "mos", words[5] if len(words) > 5 else "", [rename(net) for net in words[1:5]]))
        elif name[0] in "rcldvie":
            kind = {"r": "resistor", "c": "parasitic", "l": "inductor", "d": "diode"}.get(name[0], "source")
            leaves.append((path, kind, name[0], [rename(net) for net in words[1:3]]))
        else:
            raise MeasureError(f"{path} is an element that the noise places do not know")
    return leaves


NOISY = ("mos", "resistor", "diode")


def assign_places(leaves, tank, tail, supplies):
    """Place of each device, tank or tail, by its distance in nets from the places' nodes.

    A MOS device with a drain or source on a tank node belongs to the tank. Every other
    device takes the place whose node it reaches through fewer nets, never through a
    supply or the other place's nodes. The tank's search crosses no net of the bench,
    because the blocks meet there only through the bench's sources, and the tail's search
    stays inside the block that holds the tail node. Plain capacitors stand for wiring
    and join nothing. A device that reaches neither place, or both at one distance, is
    an error."""
    tank, tail = set(tank), set(tail)
    blocks = {net.rpartition(".")[0] + "." for net in tail}
    linking = [leaf for leaf in leaves if leaf[1] != "parasitic"]
    searches = {
        "tank": (tank, tail, linking, lambda net: "." in net or net in tank),
        "tail": (tail, tank, [leaf for leaf in linking if leaf[0].startswith(tuple(blocks))], lambda net: True),
    }
    distance = {}
    for place, (seeds, other, members, crosses) in searches.items():
        reached, frontier, hops = {}, set(seeds), 0
        while frontier:
            for net in frontier:
                reached[net] = hops
            following = set()
            for _, _, _, terminals in members:
                if any(net in frontier and crosses(net) for net in terminals):
                    following |= {net for net in terminals if net not in reached}
            frontier, hops = following - supplies - other, hops + 1
        distance[place] = (reached, {leaf[0] for leaf in members})

    places, stray = {}, []
    for path, kind, _, terminals in leaves:
        if kind in ("parasitic", "source", "inductor"):
            continue
        if kind == "mos" and (terminals[0] in tank or terminals[2] in tank):
            places[path] = "tank"
            continue
        near = {}
        for place, (reached, members) in distance.items():
            hops = [reached[net] for net in terminals if net in reached]
            if path in members and hops:
                near[place] = min(hops)
        if not near or (len(near) == 2 and near["tank"] == near["tail"]):
            stray.append(path)
        else:
            places[path] = min(near, key=near.get)
    if stray:
        raise MeasureError(f"devices in no place: {', '.join(stray)}")
    return places


def noise_owners(found, places):
    """Device of each noise vector, by the longest device path that starts its name.

    A vector that no placed device owns is an error, because its noise would go uncounted."""
    owners = {}
    for name in found:
        path = name.partition(".")[2]
        candidates = [device for device in places if path == device or path.startswith(device + ".")]
        if not candidates:
            raise MeasureError(f"the noise of {name} belongs to no placed device")
        owners[name] = max(candidates, key=len)
    return owners
