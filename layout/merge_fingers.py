"""Finger merge of the extracted core"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SOURCE = Path("build/magic/honlo_core.spice")
TARGET = Path("build/merged/honlo_core.spice")
SCHEMATIC = Path("spice/honlo_core.spice")


class MergeError(Exception):
    pass


def parse_parameters(words, line):
    parameters = OrderedDict()
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not value:
            raise MergeError(f"unreadable parameter {word!r} in: {line}")
        parameters[name.lower()] = value
    return parameters


def number(text, line):
    # Magic writes 4.24872k for large perimeters
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text)
    if not match:
        raise MergeError(f"unreadable number {text!r} in: {line}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subcircuit(text):
    """Ports and element lines of the one subcircuit of an extracted netlist."""
    ports, elements, inside, closed = None, [], False, False
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise MergeError("the netlist holds more than one subcircuit")
            ports, inside = (words[1], words[2:]), True
        elif keyword == ".ends":
            inside, closed = False, True
        elif stripped.startswith("+"):
            raise MergeError(f"continuation lines are not expected: {stripped}")
        elif inside:
            elements.append(stripped)
        else:
            raise MergeError(f"line outside the subcircuit: {stripped}")
    if ports is None or not closed:
        raise MergeError("the netlist has no complete subcircuit")
    return ports, elements


def device_key(model, length, gate, body, drain, source, line):
    return (model, round(number(length, line), 4), gate, body, frozenset((drain, source)))


def schematic_names(text, cell):
    """Names of the cell's own MOS devices in the schematic, by model, length, gate, body and channel nets.

    A key that two schematic devices share names neither of them."""
    names, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
            model = words[first_parameter - 1]
            if model not in MOS_MODELS or first_parameter != 6:
                continue
            drain, gate, source, body = words[1:5]
            length = parse_parameters(words[first_parameter:], line).get("l")
            if length is None:
                raise MergeError(f"schematic MOS device without l: {line}")
            key = device_key(model, length, gate, body, drain, source, line)
            names[key] = None if key in names else (words[0], drain, source)
    return names


def merge(elements, names=None):
    """Element lines with each group of parallel MOS fingers written as copies of one finger.

    Fingers are parallel when model, length, gate and body agree and their drain and
    source nets are the same pair in either order. A group is written as one finger with m
    set to the group's finger count, and mult set to the same count so that the kit's
    mismatch scales with the whole group's area. Drain and source areas and perimeters are
    summed on the net that they touch and shared equally among the copies. A device whose
    terminals are all one net is a shorted dummy and is dropped. A merged device takes the
    name and the drain and source order of the one schematic device with the same key, so
    that benches find and probe it as in the schematic."""
    groups, kept, dropped = OrderedDict(), [], 0
    for line in elements:
        words = line.split()
        name = words[0]
        if name[0] in "Cc":
            if len(words) != 4:
                raise MergeError(f"unreadable capacitor: {line}")
            number(words[3], line)
            kept.append(line)
            continue
        if name[0] not in "Xx":
            raise MergeError(f"unexpected element: {line}")
        first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
        nets, model = words[1:first_parameter - 1], words[first_parameter - 1]
        parameters = parse_parameters(words[first_parameter:], line)
        if not nets:
            raise MergeError(f"device without nets: {line}")
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if model not in MOS_MODELS:
            kept.append(line)
            continue
        if len(nets) != 4:
            raise MergeError(f"MOS device without four nets: {line}")
        drain, gate, source, body = nets
        for key in ("w", "l"):
            if key not in parameters:
                raise MergeError(f"MOS device without {key}: {line}")
        key = device_key(model, parameters["l"], gate, body, drain, source, line)
        schematic = names.get(key) or (name, drain, source)
        group = groups.setdefault(key, {"name": schematic[0], "length": parameters["l"], "drain": schematic[1],
                                        "source": schematic[2], "finger": None, "fingers": 0, "area": {},
                                        "perimeter": {}})

        # Check that every finger of the group has one width
        fingers = int(number(parameters.get("nf", "1"), line))
        finger = number(parameters["w"], line) / fingers
        if group["finger"] is None:
            group["finger"] = finger
        elif abs(finger - group["finger"]) > 1e-6 * group["finger"]:
            raise MergeError(f"finger of {finger:.6g} um in a group of {group['finger']:.6g} um fingers: {line}")
        group["fingers"] += fingers
        # Keep drain and source apart where both are one net, as in a varactor
        sides = ((drain, "ad", "pd"), (source, "as", "ps"))
        if drain == source:
            sides = (("drain", "ad", "pd"), ("source", "as", "ps"))
        for net, area, perimeter in sides:
            group["area"][net] = group["area"].get(net, 0.0) + number(parameters.get(area, "0"), line)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(parameters.get(perimeter, "0"), line)

    # Write copies with m, never one device with nf, because ngspice gives a sky130 device
    # written with nf above 1 about half of its gate capacitance in accumulation
    merged = []
    for (model, _, gate, body, _), group in groups.items():
        drain, source, length, count = group["drain"], group["source"], group["length"], group["fingers"]
        if drain == source:
            drain, source = "drain", "source"
        copies = f" m={count} mult={count}" if count > 1 else ""
        merged.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} w={group['finger']:.6g} l={length}"
            f"{copies} ad={group['area'][drain] / count:.6g} as={group['area'].get(source, 0.0) / count:.6g} "
            f"pd={group['perimeter'][drain] / count:.6g} ps={group['perimeter'].get(source, 0.0) / count:.6g}")
    return merged + kept, dropped


def main(argv):
    source = Path(argv[1]) if len(argv) > 1 else SOURCE
    target = Path(argv[2]) if len(argv) > 2 else TARGET
    schematic = Path(argv[3]) if len(argv) > 3 else SCHEMATIC
    print(f"merge_fingers: reading {source} and the device names of {schematic}", flush=True)
    try:
        (name, ports), elements = read_subcircuit(source.read_text())
        names = schematic_names(schematic.read_text(), name)
        lines, dropped = merge(elements, names)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    mos_before = sum(1 for line in elements if any(model in line.split() for model in MOS_MODELS))
    mos_after = sum(1 for line in lines if any(model in line.split() for model in MOS_MODELS))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {name}, extracted by Magic, each group of parallel fingers as copies of one finger\n"
                      f"* Generated by layout/merge_fingers.py from {source}; do not edit\n"
                      f".subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n")
    named = sum(1 for line in lines if line.split()[0] in {entry[0] for entry in names.values() if entry})
    print(f"merge_fingers: {mos_before} MOS fingers into {mos_after} groups of copies ({named} named as in the schematic),"
          f" {dropped} shorted dummies dropped, wrote {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
