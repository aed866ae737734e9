"""VCO model tests in Icarus"""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "honlo_vco.sv", ROOT / "tests" / "honlo_vco_unit.sv"]
INDUCTANCE = 3e-9
AMPLITUDES = [0.6 + 0.2 * index for index in range(8)]
BIASES = [-2.4 + 0.025 * index for index in range(121)]

# Tank of the known-answer case, as differential capacitances
FIXED = 1.0e-12
BANK_ON = 40e-15
BANK_OFF = 5e-15
PAIRS = 500e-15
COUPLING = 2.0e-12
SHUNT = 0.1e-12
VARACTOR = 1.0e-12


def tank_capacitance(code):
    load = SHUNT + VARACTOR / 2
    return FIXED + code * BANK_ON + (31 - code) * BANK_OFF + PAIRS + COUPLING * load / (COUPLING + load)


def resistance_for(quality, code):
    omega0 = 1 / math.sqrt(INDUCTANCE * tank_capacitance(code))
    return omega0 * INDUCTANCE / quality


def parameters(resistance, varactor_loss=0.0):
    """A parameter file whose tank has no amplitude or frequency dependence, but for the varactor's loss."""
    scalars = {"vdd_v": 1.8, "temperature_c": 27, "vdd_min_v": 1.7, "vdd_max_v": 1.9, "temperature_min_c": 7,
               "temperature_max_c": 47, "block_frequency_hz": 1.8e9, "pair_frequency_code0_hz": 1.9e9,
               "pair_frequency_code31_hz": 1.6e9, "inductance_h": INDUCTANCE,
               "inductor_resistance_ohm": resistance, "inductor_resistance_vdd_ohm_per_v": 0,
               "inductor_resistance_temperature_ohm_per_c": 0}
    parts = {"fixed": FIXED, "bank_unit_on": BANK_ON, "bank_unit_off": BANK_OFF, "gate_coupling": COUPLING,
             "gate_shunt": SHUNT, "gate_tank": 0}
    for part, capacitance in parts.items():
        for quantity, value in (("capacitance_f", capacitance), ("conductance_s", 0)):
            scalars[f"{part}_{quantity}"] = value
            scalars[f"{part}_{quantity}_vdd_per_v"] = 0
            scalars[f"{part}_{quantity}_temperature_per_c"] = 0
    lists = {"varactor_bias_v": BIASES, "varactor_capacitance_f": [VARACTOR] * len(BIASES),
             "varactor_capacitance_temperature_f_per_c": [0] * len(BIASES), "varactor_conductance_s": [varactor_loss] * len(BIASES),
             "varactor_conductance_temperature_s_per_c": [0] * len(BIASES), "pair_amplitude_v": AMPLITUDES}
    flat = {"pair_capacitance_f": PAIRS, "pair_conductance_s": None, "supply_current_a": 4e-3,
            "pair_capacitance_code0_f": PAIRS, "pair_conductance_code0_s": None}
    for name, value in flat.items():
        lists[name] = [-10e-3 + 12e-3 * index / 7 for index in range(8)] if value is None else [value] * 8
        for suffix in ("_vdd_per_v", "_temperature_per_c") + (("_tail_per_a",) if "code0" not in name else ()):
            lists[name + suffix] = [0] * 8
    lines = ["# Hand-written test tank"]
    lines += [f"{name} {value!r}" for name, value in scalars.items()]
    lines += [f"{name} {' '.join(repr(value) for value in values)}" for name, values in lists.items()]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco")
    print("compiling the model's unit bench in Icarus")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "unit"), *map(str, SOURCES)], check=True)
    return folder


def run(bench, text, code=16, arguments=None):
    path = bench / "case.parameters"
    if text is not None:
        path.write_text(text)
    extra = arguments if arguments is not None else [f"+vco_parameters={path}"]
    result = subprocess.run(["vvp", "-n", str(bench / "unit"), *extra, "+vdd=1.8", "+temperature=27", f"+code={code}"],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    match = re.search(rf"(?m)^{name} = (\S+)$", output)
    assert match, output
    return float(match[1])


@pytest.mark.parametrize("code", [0, 16, 31])
def test_resonance_of_the_lossy_tank_at_q_7(bench, code):
    resistance = resistance_for(7, code)
    status, output = run(bench, parameters(resistance), code)
    assert status == 0, output
    omega0 = 1 / math.sqrt(INDUCTANCE * tank_capacitance(code))
    expected = omega0 * math.sqrt(1 - 1 / 49) / (2 * math.pi)
    print(f"code {code}: model {figure(output, 'frequency_hz'):.6e} Hz, lossy tank {expected:.6e} Hz, "
          f"lossless {omega0 / (2 * math.pi):.6e} Hz")

    # 1/sqrt(LC) lies 1% higher, a hundred times the tolerance
    assert figure(output, "frequency_hz") == pytest.approx(expected, rel=1e-4)
    assert figure(output, "disabled frequency_hz") == 0


def test_binary_bank_weights(bench):
    status, output = run(bench, parameters(resistance_for(7, 16)), 8)
    assert status == 0, output
    resistance = resistance_for(7, 16)
    square = 1 / (INDUCTANCE * tank_capacitance(8)) - (resistance / INDUCTANCE) ** 2
    assert figure(output, "frequency_hz") == pytest.approx(math.sqrt(square) / (2 * math.pi), rel=1e-4)


def pair_conductance(amplitude):
    return -10e-3 + 12e-3 * (amplitude - AMPLITUDES[0]) / (AMPLITUDES[-1] - AMPLITUDES[0])


def lossy_varactor_answer(resistance, code, loss):
    """Frequency and amplitude of the known-answer tank with a varactor loss per device at the block frequency."""
    omega = 2 * math.pi * 1.8e9
    for _ in range(60):
        coupling = 1j * omega * COUPLING
        load = loss * (omega / (2 * math.pi * 1.8e9)) ** 2 / 2 + 1j * omega * (SHUNT + VARACTOR / 2)
        gate = coupling * load / (coupling + load)
        capacitance = FIXED + code * BANK_ON + (31 - code) * BANK_OFF + PAIRS + gate.imag / omega
        omega = math.sqrt(1 / (INDUCTANCE * capacitance) - (resistance / INDUCTANCE) ** 2)
    tank = gate.real + resistance / (resistance ** 2 + (omega * INDUCTANCE) ** 2)
    slope = 12e-3 / (AMPLITUDES[-1] - AMPLITUDES[0])
    return omega / (2 * math.pi), AMPLITUDES[0] - (tank + pair_conductance(AMPLITUDES[0])) / slope


@pytest.mark.parametrize("code", [0, 31])
def test_varactor_loss_lowers_the_amplitude(bench, code):
    resistance = resistance_for(7, code)
    status, output = run(bench, parameters(resistance), code)
    assert status == 0, output
    lossless = figure(output, "amplitude_v")
    status, output = run(bench, parameters(resistance, 2e-3), code)
    assert status == 0, output
    frequency, amplitude = lossy_varactor_answer(resistance, code, 2e-3)
    print(f"code {code}: amplitude {figure(output, 'amplitude_v'):.6f} V with the loss, {amplitude:.6f} V expected, "
          f"{lossless:.6f} V without")

    # The loss scales with the square of the frequency, 25% above the block frequency's at code 0
    assert figure(output, "amplitude_v") == pytest.approx(amplitude, abs=2e-5)
    assert figure(output, "frequency_hz") == pytest.approx(frequency, rel=1e-5)
    assert lossless - amplitude > 0.03


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GOOD = parameters(3.4)
GARBLED = {
    "number": garble(GOOD, "inductance_h 3e-09", "inductance_h 3e-09x"),
    "two points": garble(GOOD, "inductance_h 3e-09", "inductance_h 3.0.1"),
    "bare exponent": garble(GOOD, "inductance_h 3e-09", "inductance_h 3e"),
    "unknown name": GOOD + "tank_quality 7\n",
    "missing name": re.sub(r"(?m)^inductor_resistance_ohm .*\n", "", GOOD),
    "twice": GOOD + "inductance_h 3e-09\n",
    "two values": garble(GOOD, "inductance_h 3e-09", "inductance_h 3e-09 1"),
    "short list": garble(GOOD, "pair_amplitude_v 0.6 ", "pair_amplitude_v "),
    "short loss list": garble(GOOD, "varactor_conductance_s 0.0 ", "varactor_conductance_s "),
    "negative loss": garble(GOOD, "varactor_conductance_s 0.0 ", "varactor_conductance_s -1e-3 "),
    "no value": GOOD + "inductance_h\n",
    "out of range": garble(GOOD, "inductance_h 3e-09", "inductance_h -3e-09"),
    "truncated": GOOD[: len(GOOD) // 2],
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_stops(bench, case):
    status, output = run(bench, GARBLED[case])
    print(f"{case}: {output.strip().splitlines()[0] if output.strip() else 'no output'}")
    assert status != 0
    assert "honlo_vco:" in output
    assert "frequency_hz = " not in output


def test_missing_file_stops(bench):
    status, output = run(bench, None, arguments=[f"+vco_parameters={bench / 'absent.parameters'}"])
    assert status != 0 and "cannot open" in output
    status, output = run(bench, None, arguments=[])
    assert status != 0 and "no +vco_parameters" in output


def test_supply_outside_the_range_stops(bench):
    path = bench / "range.parameters"
    path.write_text(GOOD)
    result = subprocess.run(["vvp", "-n", str(bench / "unit"), f"+vco_parameters={path}", "+vdd=2.2", "+temperature=27",
                             "+code=16"], capture_output=True, text=True, timeout=300)
    assert result.returncode != 0 and "outside" in result.stdout + result.stderr
