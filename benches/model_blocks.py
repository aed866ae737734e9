"""Honlo VCO model parameters"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from oscillator_measure import MeasureError, run_ngspice, spice_lines, subcircuits  # noqa: E402

BLOCK_HZ = 1.8e9
CODES = 32
BANK_WEIGHTS = (1, 2, 4, 8, 16)
# Reach down to the amplitude at ss_hot and code 31, about 0.7 V, and up to ff_cold's at code 0
PAIR_AMPLITUDES = tuple(round(0.5 + 0.2 * index, 3) for index in range(8))
VARACTOR_BIASES = tuple(round(-2.4 + 0.025 * index, 4) for index in range(121))
TAIL_STEP = 200e-6
VDD_STEP = 0.1
TEMPERATURE_STEP = 20.0
# Range of a file made without derivatives, which holds one point only
POINT_VDD_V = 1e-3
POINT_TEMPERATURE_C = 0.01
# Drive the core for 7 ns and read whole cycles after 3.5 ns, once the tail and the common mode have settled
DRIVE_STOP = 7e-9
DRIVE_READ = 3.5e-9
DRIVE_RAMP = 1.5e-9
DRIVE_STEP = 3e-12
# Solve the driven decks with KLU, about 15% faster than Sparse 1.3 on the same steps
KLU = ".option klu\n"
TANK_LOAD = Path(__file__).resolve().parent / "tank_load.inc"
COMMAND = "benches/model_blocks.py in the model bench, signoff sim signoff/honlo.toml model --corner {corner}"

# Names of the parameter file, with the length of each list
SCALARS = ("vdd_v", "temperature_c", "vdd_min_v", "vdd_max_v", "temperature_min_c", "temperature_max_c", "block_frequency_hz",
           "pair_frequency_code0_hz", "pair_frequency_code31_hz",
           "inductance_h", "inductor_resistance_ohm", "inductor_resistance_vdd_ohm_per_v", "inductor_resistance_temperature_ohm_per_c")
PASSIVE = ("fixed", "bank_unit_on", "bank_unit_off", "gate_coupling", "gate_shunt", "gate_tank")
for _part in PASSIVE:
    SCALARS += tuple(f"{_part}_{quantity}{suffix}" for quantity in ("capacitance_f", "conductance_s")
                     for suffix in ("", "_vdd_per_v", "_temperature_per_c"))
LISTS = {"varactor_bias_v": len(VARACTOR_BIASES), "varactor_capacitance_f": len(VARACTOR_BIASES),
         "varactor_capacitance_temperature_f_per_c": len(VARACTOR_BIASES), "varactor_conductance_s": len(VARACTOR_BIASES),
         "varactor_conductance_temperature_s_per_c": len(VARACTOR_BIASES), "pair_amplitude_v": len(PAIR_AMPLITUDES)}
for _quantity in ("pair_capacitance_f", "pair_conductance_s", "supply_current_a"):
    for _suffix in ("", "_vdd_per_v", "_temperature_per_c", "_tail_per_a"):
        LISTS[_quantity + _suffix] = len(PAIR_AMPLITUDES)
for _quantity in ("pair_capacitance_code0_f", "pair_conductance_code0_s"):
    for _suffix in ("", "_vdd_per_v", "_temperature_per_c"):
        LISTS[_quantity + _suffix] = len(PAIR_AMPLITUDES)


def say(text):
    print(text, flush=True)


def element_nets(line):
    """Name, nets and model of one element line of a subcircuit body."""
    words = [word for word in line.split() if "=" not in word]
    if words[0][0] == "x":
        return words[0], words[1:-1], words[-1]
    if words[0][0] in "crl":
        return words[0], words[1:3], words[0][0]
    raise MeasureError(f"the core holds an element that the model blocks do not know: {line}")


class CoreParts:
    """The extracted core's elements sorted into the model's blocks."""

    def __init__(self, netlist):
        definitions = subcircuits(netlist)
        if "honlo_core" not in definitions:
            raise MeasureError("the netlist has no subcircuit honlo_core")
        self.ports, self.body = definitions["honlo_core"]
        for port in ("outp", "outn", "vtune", "vss", "vdd"):
            if port not in self.ports:
                raise MeasureError(f"honlo_core has no port {port}")
        self.inductor = definitions.get("honlo_inductor")
        if self.inductor is None:
            raise MeasureError("the netlist has no subcircuit honlo_inductor")
        tank = {"outp", "outn"}
        elements = [(line, *element_nets(line)) for line in self.body]

        # Find the pairs, the varactors and the tail node
        mos = [item for item in elements if "fet" in item[3]]
        self.pairs = [item for item in mos if {item[2][0], item[2][1]} == tank]
        self.varactors = [item for item in mos if item[2][0] == item[2][2] == item[2][3] and item[2][1] not in tank]
        self.gates = {item[2][1] for item in self.varactors}
        tails = {item[2][2] for item in self.pairs if "pfet" in item[3]}
        if len(self.pairs) != 4 or len(self.varactors) != 2 or len(tails) != 1:
            raise MeasureError(f"expected 4 pair devices, 2 varactors and one tail node, found {len(self.pairs)}, "
                               f"{len(self.varactors)} and {sorted(tails)}")
        self.tail = tails.pop()

        # Take every other element on a varactor gate as the gate network
        self.gate_network = [item for item in elements if "fet" not in item[3] and set(item[2]) & self.gates]

        # Find the bank's unit capacitors between the tank and the switches' nodes
        mim = [item for item in elements if "cap_mim" in item[3]]
        plates = {}
        for item in mim:
            if item in self.gate_network:
                continue
            if item[2][0] in tank:
                plates.setdefault(item[2][1], []).append(item)
        switches = [item for item in mos if item[2][0] in plates and item[2][2] in plates]
        self.bank = [unit for item in switches for net in (item[2][0], item[2][2]) for unit in plates[net]]
        if not switches or len(self.bank) % 2:
            raise MeasureError(f"found {len(switches)} bank switches with {len(self.bank)} unit capacitors")

        taken = {id(item) for item in self.pairs + self.varactors + self.gate_network}
        self.passive = [item[0] for item in elements if id(item) not in taken]
        skip_bank = {id(item) for item in self.bank}
        self.nobank = [item[0] for item in elements if id(item) not in taken and id(item) not in skip_bank]
        self.active = self.passive + [item[0] for item in self.pairs]

    def subcircuit(self, name, lines, extra_ports=""):
        return f".subckt {name} {' '.join(self.ports)}{extra_ports}\n" + "\n".join(lines) + f"\n.ends {name}\n"

    def variants(self):
        """Core copies without the pairs and the varactor network, with and without the bank, and with the pairs."""
        return (self.subcircuit("model_passive", self.passive) + self.subcircuit("model_nobank", self.nobank)
                + self.subcircuit("model_active", self.active, f" {self.tail}")
                + f".subckt model_load vdd en outp outn\n.include \"{TANK_LOAD}\"\n.ends model_load\n")

    def gate_lines(self, tag, tank_nodes, gate_nodes):
        """The gate network at the top level, its far ends other than tank and gates on ground."""
        rename = {"outp": tank_nodes[0], "outn": tank_nodes[1]}
        ordered = sorted(self.gates)
        rename.update(dict(zip(ordered, gate_nodes)))
        lines = []
        for line, name, nets, _ in self.gate_network:
            words = line.split()
            for index, word in enumerate(words[1:1 + len(nets)], start=1):
                words[index] = rename.get(word, "0")
            words[0] = f"{name}_{tag}"
            lines.append(" ".join(words))
        return "\n".join(lines)

    def gate_order(self):
        """Gate nets ordered as the tank nodes that their coupling capacitors reach."""
        order = {}
        for _, _, nets, model in self.gate_network:
            if "cap_mim" in model:
                tank = [net for net in nets if net in ("outp", "outn")]
                gate = [net for net in nets if net in self.gates]
                if tank and gate:
                    order[tank[0]] = gate[0]
        if set(order) != {"outp", "outn"} or len(set(order.values())) != 2:
            raise MeasureError(f"the coupling capacitors do not pair each tank node with one gate: {order}")
        return order["outp"], order["outn"]


def fixture(ports, nets):
    """Instance nets of honlo_core's ports from a map, every port named."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise MeasureError(f"no net for port {' '.join(missing)}")
    return " ".join(nets[port] for port in ports)


def core_nets(tag, code, supply, tank_nodes):
    nets = {"vdd": supply, "vss": "0", "iref": f"iref_{tag}", "en": supply, "settle": "0", "vtune": f"vtune_{tag}",
            "outp": tank_nodes[0], "outn": tank_nodes[1]}
    for bit in range(5):
        nets[f"code{bit}"] = supply if code >> bit & 1 else "0"
    return nets


def read_results(log, names):
    """Values echoed as `result NAME VALUE`, every name present and a number."""
    found = dict(re.findall(r"(?m)^result (\S+) (\S+)\s*$", log))
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"the result {name} is missing")
        try:
            values[name] = float(found[name])
        except ValueError as error:
            raise MeasureError(f"the result {name} reads {found[name]!r}") from error
        if not np.isfinite(values[name]):
            raise MeasureError(f"the result {name} is not a number")
    return values


def first_harmonic(time, value, frequency_hz, start):
    """Complex amplitude of the fundamental over the whole cycles after start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be two vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform is not a rising time series of numbers")
    if not frequency_hz > 0:
        raise MeasureError("the frequency must be positive")
    cycles = int(np.floor((time[-1] - start) * frequency_hz + 1e-9))
    if start < time[0] or cycles < 2:
        raise MeasureError(f"fewer than two whole cycles after {start:g} s")

    # Integrate on a fine uniform grid over whole cycles
    grid = time[-1] - np.linspace(cycles / frequency_hz, 0, cycles * 512 + 1)
    sample = np.interp(grid, time, value)
    phasor = sample * np.exp(-2j * np.pi * frequency_hz * grid)
    return 2 * np.trapezoid(phasor, grid) * frequency_hz / cycles


def admittance(time, voltage, current, frequency_hz, start):
    """Fundamental current over fundamental voltage."""
    volts = first_harmonic(time, voltage, frequency_hz, start)
    if abs(volts) < 1e-6:
        raise MeasureError("the voltage has no fundamental")
    return first_harmonic(time, current, frequency_hz, start) / volts


def first_harmonic_capacitance(bias, capacitance, centre, swing, points=64):
    """Capacitance that a sine of a swing about a centre sees, from a C-V table."""
    bias = np.asarray(bias, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if bias.ndim != 1 or bias.shape != capacitance.shape or bias.size < 2 or np.any(np.diff(bias) <= 0):
        raise MeasureError("the C-V table must hold rising biases and one capacitance each")
    if swing < 0 or centre - swing < bias[0] or centre + swing > bias[-1]:
        raise MeasureError(f"the swing {centre:g} +- {swing:g} V leaves the C-V table")
    theta = (np.arange(points) + 0.5) * 2 * np.pi / points
    return float(np.mean(np.interp(centre + swing * np.cos(theta), bias, capacitance) * 2 * np.sin(theta) ** 2))


def first_harmonic_conductance(bias, conductance, centre, swing, frequency_hz):
    """Loss that a sine of a swing about a centre sees, from a G-V table taken at the block frequency.

    The varactor's loss comes from the resistance in series with its charge, so it is weighted like the
    charging current and grows with the square of the frequency."""
    if not frequency_hz > 0:
        raise MeasureError("the frequency must be positive")
    if np.any(np.asarray(conductance, dtype=float) < 0):
        raise MeasureError("the G-V table holds a negative conductance")
    return first_harmonic_capacitance(bias, conductance, centre, swing) * (frequency_hz / BLOCK_HZ) ** 2


def step_toward_typical(value, typical, step):
    return -step if value > typical + 1e-9 else step


class Blocks:
    """Block simulations of one corner."""

    def __init__(self, folder, header, netlist_path, vdd, temperature):
        self.folder, self.header, self.netlist_path = Path(folder), header, netlist_path
        self.vdd, self.temperature = vdd, temperature
        self.parts = CoreParts(Path(netlist_path).read_text())
        self.order = self.parts.gate_order()
        self.runs = 0

    def deck(self, title, body, control, temperature, options=""):
        return (f"Honlo model block {title}\n.include \"{self.header}\"\n.include \"{self.netlist_path}\"\n"
                f".temp {temperature}\n{options}{self.parts.variants()}\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")

    def run(self, name, text):
        self.runs += 1
        say(f"model_blocks: running {name}")
        return run_ngspice(self.folder, name, text)

    def common_mode(self):
        """Tank level and supply current of the biased core at rest, at code 31."""
        nets = core_nets("rest", 31, "vdd", ("tp_rest", "tn_rest"))
        body = (f"vsupply vdd 0 {self.vdd}\niref_rest iref_rest 0 dc 200u\nvtune_rest vtune_rest 0 {self.vdd / 2}\n"
                f"xrest {fixture(self.parts.ports, nets)} tail_rest model_active\nxload_rest vdd vdd tp_rest tn_rest model_load\n")
        control = "op\nlet level = (v(tp_rest) + v(tn_rest))/2\necho \"result level $&level\"\n"
        log = self.run("model_rest", self.deck("rest", body, control, self.temperature))
        return read_results(log, ["level"])["level"]

    def driven_tank(self, name, code, vdd, level, model, load=True):
        """A core copy at a code with its tank held at a level and driven by 1 V of differential AC;
        returns its lines and the expression of its differential current."""
        tank = (f"tp_{name}", f"tn_{name}")
        lines = [f"iref_{name} iref_{name} 0 dc 200u", f"vtune_{name} vtune_{name} 0 {vdd / 2}",
                 f"x{name} {fixture(self.parts.ports, core_nets(name, code, 'vdd', tank))} {model}"]
        if load:
            lines.append(f"xload_{name} vdd vdd {tank[0]} {tank[1]} model_load")
        lines += [f"vp_{name} {tank[0]} 0 dc {level} ac 0.5", f"vn_{name} {tank[1]} 0 dc {level} ac 0.5 180"]
        return lines, f"(i(vn_{name}) - i(vp_{name}))/2"

    def passive(self, tag, vdd, temperature, level):
        """Differential admittances of the passive core, the bank and the gate network from AC."""
        body = [f"vsupply vdd 0 {vdd}"]
        control = [f"ac lin 1 {BLOCK_HZ} {BLOCK_HZ}"]

        # Passive core at codes 0 and 31 and without the bank
        for name, code, model in (("code0", 0, "model_passive"), ("code31", 31, "model_passive"), ("nobank", 0, "model_nobank")):
            lines, current = self.driven_tank(name, code, vdd, level, model)
            body += lines
            control.append(f"let y_{name} = {current}")

        # Gate network with each port driven while the other is held
        for name, drive_tank in (("gate_tank", True), ("gate_gate", False)):
            tank, gate = (f"tp_{name}", f"tn_{name}"), (f"gp_{name}", f"gn_{name}")
            gates = dict(zip(self.order, gate))
            body.append(self.parts.gate_lines(name, tank, [gates[net] for net in sorted(self.parts.gates)]))
            tank_ac, gate_ac = ("ac 0.5", "ac 0") if drive_tank else ("ac 0", "ac 0.5")
            body += [f"vp_{name} {tank[0]} 0 dc {level} {tank_ac}", f"vn_{name} {tank[1]} 0 dc {level} {tank_ac} 180",
                     f"vgp_{name} {gate[0]} 0 dc 0 {gate_ac}", f"vgn_{name} {gate[1]} 0 dc 0 {gate_ac} 180"]
        control += ["let y_11 = (i(vn_gate_tank) - i(vp_gate_tank))/2", "let y_21 = (i(vgn_gate_tank) - i(vgp_gate_tank))/2",
                    "let y_22 = (i(vgn_gate_gate) - i(vgp_gate_gate))/2"]

        names = ["code0", "code31", "nobank", "11", "21", "22"]
        for name in names:
            control += [f"let real_{name} = real(y_{name})", f"let imag_{name} = imag(y_{name})",
                        f"echo \"result g_{name} $&real_{name}\"", f"echo \"result b_{name} $&imag_{name}\""]
        log = self.run(f"model_passive_{tag}", self.deck(f"passive {tag}", "\n".join(body), "\n".join(control), temperature))
        found = read_results(log, [f"{kind}_{name}" for name in names for kind in "gb"])
        y = {name: found[f"g_{name}"] + 1j * found[f"b_{name}"] for name in names}

        # Turn the admittances into the model's lumped parts
        omega = 2 * np.pi * BLOCK_HZ
        units = sum(BANK_WEIGHTS)
        parts = {"fixed": y["nobank"], "bank_unit_off": (y["code0"] - y["nobank"]) / units}
        parts["bank_unit_on"] = parts["bank_unit_off"] + (y["code31"] - y["code0"]) / units
        parts["gate_coupling"] = -y["21"]
        parts["gate_shunt"] = y["22"] + y["21"]
        parts["gate_tank"] = y["11"] + y["21"]
        return {name: (value.imag / omega, value.real) for name, value in parts.items()}

    def varactor(self, tag, temperature):
        """C-V and G-V of each varactor from AC, its source, drain and body on ground."""
        body, control = [], []
        for index, (line, name, nets, _) in enumerate(self.parts.varactors):
            words = line.split()
            words[0] = f"{name}_cv"
            for position, net in enumerate(nets, start=1):
                words[position] = f"g{index}" if net in self.parts.gates else "0"
            body += [f".subckt model_varactor{index} g{index}", " ".join(words), f".ends model_varactor{index}",
                     f"xcv{index} g{index} model_varactor{index}", f"vg{index} g{index} 0 dc 0 ac 1"]
        control = ["let cv = vector(" + str(len(VARACTOR_BIASES)) + ")", "let gv = vector(" + str(len(VARACTOR_BIASES)) + ")",
                   "let count = 0"]
        control += [f"let biases = vector({len(VARACTOR_BIASES)})*0.025 + {VARACTOR_BIASES[0]}", "while count < length(biases)",
                    "  let bias = biases[count]", "  alter vg0 dc = $&bias", "  alter vg1 dc = $&bias",
                    f"  ac lin 1 {BLOCK_HZ} {BLOCK_HZ}", "  let c = -imag(i(vg0) + i(vg1))/(2*2*pi*" + f"{BLOCK_HZ})",
                    "  let g = -real(i(vg0) + i(vg1))/2", "  set value = \"$&c\"", "  set loss = \"$&g\"", "  setplot const",
                    "  let cv[count] = $value", "  let gv[count] = $loss", "  let count = count + 1", "end",
                    "let count = 0", "while count < length(cv)", "  let value = cv[count]", "  let loss = gv[count]",
                    "  echo \"result cv$&count $&value\"", "  echo \"result gv$&count $&loss\"", "  let count = count + 1", "end"]
        log = self.run(f"model_varactor_{tag}", self.deck(f"varactor {tag}", "\n".join(body), "\n".join(control), temperature))
        found = read_results(log, [f"{kind}{index}" for kind in ("cv", "gv") for index in range(len(VARACTOR_BIASES))])
        values = np.array([found[f"cv{index}"] for index in range(len(VARACTOR_BIASES))])
        losses = np.array([found[f"gv{index}"] for index in range(len(VARACTOR_BIASES))])
        if np.any(values <= 0):
            raise MeasureError(f"the varactor's C-V holds a capacitance at or below zero in {tag}")
        if np.any(losses < 0):
            raise MeasureError(f"the varactor's G-V holds a negative conductance in {tag}")
        return values, losses

    def inductor(self, tag, temperature):
        """Inductance and series loss of honlo_inductor, its resistor as the kit gives it at the corner."""
        body = (f".subckt model_inductor p n\n" + "\n".join(self.parts.inductor[1]) + "\n.ends model_inductor\n"
                "idc 0 pdc dc 1m\nxdc pdc 0 model_inductor\nvac pac 0 dc 0 ac 1\nxac pac 0 model_inductor\n")
        control = ("op\nlet resistance = v(pdc)/1m\necho \"result resistance $&resistance\"\n"
                   f"ac lin 1 {BLOCK_HZ} {BLOCK_HZ}\nlet z = -v(pac)/i(vac)\n"
                   f"let inductance = imag(z)/(2*pi*{BLOCK_HZ})\necho \"result inductance $&inductance\"\n")
        found = read_results(self.run(f"model_inductor_{tag}", self.deck(f"inductor {tag}", body, control, temperature)),
                             ["resistance", "inductance"])
        if not (found["resistance"] > 0 and found["inductance"] > 0):
            raise MeasureError(f"the inductor reads {found}")
        return found["inductance"], found["resistance"]

    def driven(self, tag, vdd, temperature, tail_step, frequencies):
        """Core without its varactor network, driven by a sine of each amplitude at each end code's frequency;
        gives the admittance and the supply current."""
        copies = [(code, index, amplitude, drive_hz) for code, drive_hz in frequencies.items()
                  for index, amplitude in enumerate(PAIR_AMPLITUDES)]
        say(f"model_blocks: running model_driven_{tag}, {len(copies)} copies one at a time")

        # Run each copy in its own deck, because ngspice's time per copy grows with the copies in one deck
        # (about three times at 14 copies), while every copy's waveform stays the same to 1e-6.
        found = {}
        for code, index, amplitude, drive_hz in copies:
            name = f"c{code}a{index}"
            supply, tank = f"vdd_{name}", (f"tp_{name}", f"tn_{name}")
            drive = f"({amplitude}*cos(2*pi*{drive_hz}*time))*min(time/{DRIVE_RAMP}, 1)/2"
            body = [f"vload load 0 {vdd}", f"vsupply_{name} {supply} 0 {vdd}", f"iref_{name} iref_{name} 0 dc 200u",
                    f"vtune_{name} vtune_{name} 0 {vdd / 2}",
                    f"x{name} {fixture(self.parts.ports, core_nets(name, code, supply, tank))} tail_{name} model_active",
                    f"xload_{name} load load {tank[0]} {tank[1]} model_load",
                    # Leave the common mode free through a floating node, as the inductor leaves it in the core
                    f"ccm_{name} cm_{name} 0 1f", f"rcm_{name} cm_{name} 0 1g",
                    f"bp_{name} {tank[0]} cm_{name} v = {drive}", f"bn_{name} {tank[1]} cm_{name} v = -{drive}"]
            if tail_step:
                body.append(f"ipush_{name} {supply} tail_{name} dc {tail_step}")
            saves = " ".join([f"v({tank[0]})", f"v({tank[1]})", f"i(bp_{name})", f"i(bn_{name})", f"i(vsupply_{name})"])
            run = f"model_driven_{tag}_{name}"
            control = f"save {saves}\ntran {DRIVE_STEP} {DRIVE_STOP} 0 {DRIVE_STEP}\nwrdata {run}.dat {saves}\n"
            self.runs += 1
            run_ngspice(self.folder, run, self.deck(f"driven {tag} {name}", "\n".join(body), control, temperature, KLU))
            found[(code, index)] = driven_copy(np.loadtxt(self.folder / f"{run}.dat"), amplitude, drive_hz, run)
        return found


def driven_copy(data, amplitude, drive_hz, name):
    """Admittance and mean supply current of one driven copy, from its tank voltages, drive currents and supply current."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 10:
        raise MeasureError(f"{name}.dat does not hold 5 vectors")
    time = data[:, 0]
    plus, minus, into_plus, into_minus, supply = (data[:, 2 * column + 1] for column in range(5))
    voltage, current = plus - minus, (into_minus - into_plus) / 2
    fundamental = first_harmonic(time, voltage, drive_hz, DRIVE_READ)
    if abs(abs(fundamental) - amplitude) > 0.01 * amplitude:
        raise MeasureError(f"the drive at {amplitude} V reads {abs(fundamental):.4f} V in {name}")
    late = time >= DRIVE_READ
    return {"admittance": first_harmonic(time, current, drive_hz, DRIVE_READ) / fundamental,
            "supply": -np.trapezoid(supply[late], time[late]) / (time[-1] - DRIVE_READ)}


def gate_admittance(passive, bias, capacitance, conductance, vtune, amplitude, frequency_hz):
    """Tank admittance of the gate network and varactors at a differential amplitude, as the model takes it."""
    omega = 2 * np.pi * frequency_hz
    coupling = complex(passive["gate_coupling"][1], omega * passive["gate_coupling"][0])
    swing = amplitude / 2
    for _ in range(20):
        load = complex(passive["gate_shunt"][1] + first_harmonic_conductance(bias, conductance, -vtune, swing, frequency_hz) / 2,
                       omega * (passive["gate_shunt"][0] + first_harmonic_capacitance(bias, capacitance, -vtune, swing) / 2))
        swing = abs(coupling / (coupling + load)) * amplitude / 2
    return complex(passive["gate_tank"][1], omega * passive["gate_tank"][0]) + coupling * load / (coupling + load)


def end_code_frequency(found, code, drive_hz, gate, inductance, resistance):
    """Frequency and amplitude at which an end code's tank meets its loss, from the driven core's admittance."""
    omega = 2 * np.pi * drive_hz
    for _ in range(20):
        loss = [found[(code, index)]["admittance"].real + gate(amplitude, omega).real
                + resistance / (resistance ** 2 + (omega * inductance) ** 2) for index, amplitude in enumerate(PAIR_AMPLITUDES)]
        if not loss[0] < 0 < loss[-1]:
            raise MeasureError(f"code {code} meets its loss outside {PAIR_AMPLITUDES[0]} to {PAIR_AMPLITUDES[-1]} V: {loss}")
        amplitude = float(np.interp(0.0, loss, PAIR_AMPLITUDES))
        susceptance = [found[(code, index)]["admittance"].imag for index in range(len(PAIR_AMPLITUDES))]
        capacitance = np.interp(amplitude, PAIR_AMPLITUDES, susceptance) / (2 * np.pi * drive_hz) + gate(amplitude, omega).imag / omega
        omega = np.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2)
    return omega / (2 * np.pi), amplitude


def format_values(values):
    return " ".join(f"{value:.9g}" for value in np.atleast_1d(values))


def write_parameters(path, values, corner):
    """Write the parameter file, every name once and every list at its length."""
    missing = [name for name in list(SCALARS) + list(LISTS) if name not in values]
    unknown = [name for name in values if name not in SCALARS and name not in LISTS]
    if missing or unknown:
        raise MeasureError(f"parameters missing {missing} or unknown {unknown}")
    lines = [f"# Generated by {COMMAND.format(corner=corner)}, from block simulations of the extracted core; do not edit",
             f"# Made at {values['vdd_v']} V and {values['temperature_c']} C, with first-order coefficients from "
             f"block runs {VDD_STEP} V and {TEMPERATURE_STEP} C away toward typical",
             "# Capacitances and conductances are differential, as seen between outp and outn"]
    for name in SCALARS:
        lines.append(f"{name} {format_values(values[name])}")
    for name, length in LISTS.items():
        if np.size(values[name]) != length:
            raise MeasureError(f"{name} holds {np.size(values[name])} values, not {length}")
        lines.append(f"{name} {format_values(values[name])}")
    Path(path).write_text("\n".join(lines) + "\n")


def make_parameters(folder, header, netlist_path, vdd, temperature, corner, path=None, derivatives=True):
    """Run every block simulation of a corner and write the parameter file; returns its path.

    Without derivatives the supply, temperature and tail runs are left out, every derivative is written as
    zero, and the file's range shrinks to the corner's own point, so the model refuses any other point."""
    folder = Path(folder)
    blocks = Blocks(folder, header, netlist_path, vdd, temperature)
    say(f"model_blocks: corner {corner} at {vdd} V and {temperature} C, tail node {blocks.parts.tail}, "
        f"{len(blocks.parts.bank) // 2} bank units a side, {len(blocks.parts.gate_network)} gate network elements")
    vdd_step = step_toward_typical(vdd, 1.8, VDD_STEP)
    temperature_step = step_toward_typical(temperature, 27.0, TEMPERATURE_STEP)
    vdd_range, temperature_range = (VDD_STEP, TEMPERATURE_STEP) if derivatives else (POINT_VDD_V, POINT_TEMPERATURE_C)
    values = {"vdd_v": vdd, "temperature_c": temperature, "block_frequency_hz": BLOCK_HZ,
              "vdd_min_v": vdd - vdd_range, "vdd_max_v": vdd + vdd_range,
              "temperature_min_c": temperature - temperature_range, "temperature_max_c": temperature + temperature_range}
    if not derivatives:
        say("model_blocks: the supply, temperature and tail runs are left out, so the file holds this corner's point only")

    # Inductor
    inductance, resistance = blocks.inductor("corner", temperature)
    _, resistance_warm = blocks.inductor("temperature", temperature + temperature_step) if derivatives else (inductance, resistance)
    values.update({"inductance_h": inductance, "inductor_resistance_ohm": resistance, "inductor_resistance_vdd_ohm_per_v": 0.0,
                   "inductor_resistance_temperature_ohm_per_c": (resistance_warm - resistance) / temperature_step})
    say(f"model_blocks: inductor {inductance * 1e9:.4f} nH and {resistance:.4f} Ohm, Q {2 * np.pi * BLOCK_HZ * inductance / resistance:.3f} "
        f"at {BLOCK_HZ / 1e9} GHz")

    # Passive core, bank and gate network
    level = blocks.common_mode()
    say(f"model_blocks: tank level at rest {level:.4f} V")
    passive = blocks.passive("corner", vdd, temperature, level)
    passive_vdd = blocks.passive("vdd", vdd + vdd_step, temperature, level) if derivatives else passive
    passive_temperature = blocks.passive("temperature", vdd, temperature + temperature_step, level) if derivatives else passive
    for part in PASSIVE:
        for position, quantity in enumerate(("capacitance_f", "conductance_s")):
            values[f"{part}_{quantity}"] = passive[part][position]
            values[f"{part}_{quantity}_vdd_per_v"] = (passive_vdd[part][position] - passive[part][position]) / vdd_step
            values[f"{part}_{quantity}_temperature_per_c"] = (passive_temperature[part][position] - passive[part][position]) / temperature_step
        say(f"model_blocks: {part} {passive[part][0] * 1e15:.3f} fF, {passive[part][1] * 1e6:.3f} uS")

    # Varactor
    capacitance, conductance = blocks.varactor("corner", temperature)
    capacitance_temperature, conductance_temperature = (blocks.varactor("temperature", temperature + temperature_step) if derivatives
                                                        else (capacitance, conductance))
    values.update({"varactor_bias_v": np.array(VARACTOR_BIASES), "varactor_capacitance_f": capacitance,
                   "varactor_capacitance_temperature_f_per_c": (capacitance_temperature - capacitance) / temperature_step,
                   "varactor_conductance_s": conductance,
                   "varactor_conductance_temperature_s_per_c": (conductance_temperature - conductance) / temperature_step})
    say(f"model_blocks: varactor {capacitance.min() * 1e12:.3f} to {capacitance.max() * 1e12:.3f} pF over its C-V, "
        f"{np.interp(-vdd / 2, VARACTOR_BIASES, conductance) * 1e3:.4f} mS at vtune = vdd/2")

    # Pairs from the driven core at codes 0 and 31, less the passive core's AC admittance
    # Each end code is driven at the frequency where its tank meets its loss in a first pass at the block
    # frequency, because the pairs' admittance reads about 7 fF higher at 1.8 GHz than at code 31's 1.57 GHz.
    units = sum(BANK_WEIGHTS)
    ends = (0, 31)
    bias = np.array(VARACTOR_BIASES)

    def gate(amplitude, omega):
        return gate_admittance(passive, bias, capacitance, conductance, vdd / 2, amplitude, omega / (2 * np.pi))

    def passive_admittance(source, code, omega):
        return (complex(source["fixed"][1], omega * source["fixed"][0]) + code * complex(source["bank_unit_on"][1], omega * source["bank_unit_on"][0])
                + (units - code) * complex(source["bank_unit_off"][1], omega * source["bank_unit_off"][0]))

    found = blocks.driven("block_frequency", vdd, temperature, 0.0, {code: BLOCK_HZ for code in ends})
    frequencies = {}
    for code in ends:
        frequencies[code], level = end_code_frequency(found, code, BLOCK_HZ, gate, inductance, resistance)
        say(f"model_blocks: code {code} meets its loss at {level:.4f} V and {frequencies[code] / 1e9:.5f} GHz")
    found = blocks.driven("corner", vdd, temperature, 0.0, frequencies)
    values["pair_frequency_code0_hz"] = frequencies[0]
    values["pair_frequency_code31_hz"] = frequencies[31]

    # Supply, temperature and tail runs at the same frequencies
    runs = {"corner": (found, passive)}
    if derivatives:
        runs.update({"vdd": (blocks.driven("vdd", vdd + vdd_step, temperature, 0.0, frequencies), passive_vdd),
                     "temperature": (blocks.driven("temperature", vdd, temperature + temperature_step, 0.0, frequencies),
                                     passive_temperature),
                     "tail": (blocks.driven("tail", vdd, temperature, TAIL_STEP, {31: frequencies[31]}), passive)})
    results = {}
    for tag, (driven, source) in runs.items():
        result = {}
        for code, suffix in ((31, ""), (0, "_code0")):
            if (code, 0) not in driven:
                continue
            omega = 2 * np.pi * frequencies[code]
            pair = np.array([driven[(code, index)]["admittance"] for index in range(len(PAIR_AMPLITUDES))]) - passive_admittance(source, code, omega)
            result[f"pair_capacitance{suffix}_f"] = pair.imag / omega
            result[f"pair_conductance{suffix}_s"] = pair.real
        result["supply_current_a"] = np.array([driven[(31, index)]["supply"] for index in range(len(PAIR_AMPLITUDES))])
        results[tag] = result
    if not derivatives:
        results.update({tag: results["corner"] for tag in ("vdd", "temperature")})
        results["tail"] = {quantity: value for quantity, value in results["corner"].items() if "_code0" not in quantity}
    values["pair_amplitude_v"] = np.array(PAIR_AMPLITUDES)
    for quantity, nominal in results["corner"].items():
        values[quantity] = nominal
        values[quantity + "_vdd_per_v"] = (results["vdd"][quantity] - nominal) / vdd_step
        values[quantity + "_temperature_per_c"] = (results["temperature"][quantity] - nominal) / temperature_step
        if quantity in results["tail"]:
            values[quantity + "_tail_per_a"] = (results["tail"][quantity] - nominal) / TAIL_STEP
    nominal = results["corner"]
    for index, amplitude in enumerate(PAIR_AMPLITUDES):
        say(f"model_blocks: at {amplitude:.2f} V pairs {nominal['pair_capacitance_f'][index] * 1e15:.2f} fF "
            f"{nominal['pair_conductance_s'][index] * 1e3:.4f} mS at code 31, {nominal['pair_capacitance_code0_f'][index] * 1e15:.2f} fF "
            f"{nominal['pair_conductance_code0_s'][index] * 1e3:.4f} mS at code 0, supply {nominal['supply_current_a'][index] * 1e3:.4f} mA")

    path = Path(path) if path else folder / f"honlo_vco_{corner}.parameters"
    write_parameters(path, values, corner)
    say(f"model_blocks: wrote {path} from {blocks.runs} ngspice runs")
    return path


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    make_parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                    float(os.environ["SIGNOFF_TEMP"]), corner, sys.argv[1] if len(sys.argv) > 1 else None)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model_blocks: failed: {error}", file=sys.stderr)
        sys.exit(1)
