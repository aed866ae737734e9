"""Model block tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from model_blocks import (LISTS, SCALARS, CoreParts, MeasureError, admittance, driven_copy, element_nets,  # noqa: E402
                          first_harmonic, first_harmonic_capacitance, first_harmonic_conductance, gate_admittance, read_results,
                          step_toward_typical, write_parameters)

CASES = Path(__file__).resolve().parent / "cases"
F0 = 1.8e9
TIME = np.arange(0, 10e-9, 2e-12)


def test_first_harmonic_of_a_cosine():
    value = 0.7 * np.cos(2 * np.pi * F0 * TIME + 0.3) + 0.2
    assert first_harmonic(TIME, value, F0, 2e-9) == pytest.approx(0.7 * np.exp(0.3j), abs=2e-4)


def test_first_harmonic_ignores_the_third():
    value = np.cos(2 * np.pi * F0 * TIME) + 0.5 * np.cos(6 * np.pi * F0 * TIME)
    assert first_harmonic(TIME, value, F0, 2e-9) == pytest.approx(1.0, abs=2e-4)


def test_first_harmonic_rejects_garbled_waveforms():
    with pytest.raises(MeasureError):
        first_harmonic(TIME, np.full(TIME.shape, np.nan), F0, 2e-9)
    with pytest.raises(MeasureError):
        first_harmonic(TIME[::-1], np.cos(TIME), F0, 2e-9)
    with pytest.raises(MeasureError):
        first_harmonic(TIME, np.cos(TIME), F0, 9.5e-9)
    with pytest.raises(MeasureError):
        first_harmonic(TIME, np.cos(TIME)[:-1], F0, 2e-9)


def test_admittance_of_a_capacitor_and_a_conductance():
    omega = 2 * np.pi * F0
    voltage = 1.2 * np.sin(omega * TIME)
    current = 1e-12 * 1.2 * omega * np.cos(omega * TIME) - 2e-3 * voltage
    result = admittance(TIME, voltage, current, F0, 2e-9)
    assert result.imag / omega == pytest.approx(1e-12, rel=1e-3)
    assert result.real == pytest.approx(-2e-3, rel=1e-3)


def test_admittance_needs_a_voltage():
    with pytest.raises(MeasureError):
        admittance(TIME, np.zeros(TIME.shape), np.sin(TIME), F0, 2e-9)


def driven_columns(amplitude=0.9, capacitance=1e-12, conductance=-4e-3, supply=4.2e-3):
    """Columns as wrdata writes them for one driven copy: a tank with a known admittance and a steady supply."""
    omega = 2 * np.pi * F0
    time = np.arange(0, 7e-9, 3e-12)
    voltage = amplitude * np.cos(omega * time)
    current = capacitance * -amplitude * omega * np.sin(omega * time) + conductance * voltage
    vectors = (0.7 + voltage / 2, 0.7 - voltage / 2, -current, current, np.full(time.shape, -supply))
    return np.column_stack([column for vector in vectors for column in (time, vector)])


def test_driven_copy_known_answer():
    result = driven_copy(driven_columns(), 0.9, F0, "copy")
    assert result["admittance"].imag / (2 * np.pi * F0) == pytest.approx(1e-12, rel=1e-3)
    assert result["admittance"].real == pytest.approx(-4e-3, rel=1e-3)
    assert result["supply"] == pytest.approx(4.2e-3, rel=1e-3)


def test_driven_copy_rejects_garbled_data():
    data = driven_columns()
    with pytest.raises(MeasureError):
        driven_copy(data[:, :8], 0.9, F0, "copy")
    with pytest.raises(MeasureError):
        driven_copy(data, 1.8, F0, "copy")
    garbled = data.copy()
    garbled[100, 3] = np.nan
    with pytest.raises(MeasureError):
        driven_copy(garbled, 0.9, F0, "copy")
    with pytest.raises(MeasureError):
        driven_copy(data[:1000], 0.9, F0, "copy")


def test_first_harmonic_capacitance_known_answers():
    bias = np.linspace(-2, 2, 81)
    assert first_harmonic_capacitance(bias, np.full(bias.shape, 3e-12), 0.0, 1.0) == pytest.approx(3e-12, rel=1e-9)

    # A linear C-V about the centre averages to its centre value, and a step to the mean of its two sides
    assert first_harmonic_capacitance(bias, 2e-12 + 1e-12 * bias, 0.5, 1.0) == pytest.approx(2.5e-12, rel=1e-6)
    step = np.where(bias < 0, 1e-12, 4e-12)
    assert first_harmonic_capacitance(bias, step, 0.0, 1.5) == pytest.approx(2.5e-12, rel=0.02)

    # A small swing reads the local value on either side of the step
    assert first_harmonic_capacitance(bias, step, -1.0, 0.2) == pytest.approx(1e-12, rel=1e-9)
    assert first_harmonic_capacitance(bias, step, 1.0, 0.2) == pytest.approx(4e-12, rel=1e-9)


def test_first_harmonic_capacitance_rejects_bad_tables():
    bias = np.linspace(-2, 2, 81)
    with pytest.raises(MeasureError):
        first_harmonic_capacitance(bias, np.ones(bias.shape), 1.5, 1.0)
    with pytest.raises(MeasureError):
        first_harmonic_capacitance(bias[::-1], np.ones(bias.shape), 0.0, 1.0)
    with pytest.raises(MeasureError):
        first_harmonic_capacitance(bias, np.ones(80), 0.0, 1.0)


def test_first_harmonic_conductance_known_answers():
    bias = np.linspace(-2, 2, 81)
    flat = np.full(bias.shape, 1e-3)
    assert first_harmonic_conductance(bias, flat, 0.0, 1.0, 1.8e9) == pytest.approx(1e-3, rel=1e-9)
    assert first_harmonic_conductance(bias, flat, 0.0, 1.0, 3.6e9) == pytest.approx(4e-3, rel=1e-9)

    # A step of loss reads its local side under a small swing and the mean of both under a large one
    step = np.where(bias < 0, 1e-4, 2e-3)
    assert first_harmonic_conductance(bias, step, -1.0, 0.2, 1.8e9) == pytest.approx(1e-4, rel=1e-9)
    assert first_harmonic_conductance(bias, step, 1.0, 0.2, 1.8e9) == pytest.approx(2e-3, rel=1e-9)
    assert first_harmonic_conductance(bias, step, 0.0, 1.5, 1.8e9) == pytest.approx(1.05e-3, rel=0.02)


def test_first_harmonic_conductance_rejects_bad_input():
    bias = np.linspace(-2, 2, 81)
    with pytest.raises(MeasureError):
        first_harmonic_conductance(bias, np.full(bias.shape, -1e-3), 0.0, 1.0, 1.8e9)
    with pytest.raises(MeasureError):
        first_harmonic_conductance(bias, np.full(bias.shape, 1e-3), 0.0, 1.0, 0.0)
    with pytest.raises(MeasureError):
        first_harmonic_conductance(bias, np.full(80, 1e-3), 0.0, 1.0, 1.8e9)


def test_gate_admittance_with_a_lossy_varactor():
    bias = np.linspace(-2.4, 0.6, 121)
    passive = {"gate_coupling": (2e-12, 0.0), "gate_shunt": (0.1e-12, 0.0), "gate_tank": (0.0, 0.0)}
    omega = 2 * np.pi * 1.8e9
    result = gate_admittance(passive, bias, np.full(bias.shape, 1e-12), np.full(bias.shape, 2e-3), 0.9, 1.4, 1.8e9)

    # Series coupling into a load of half a varactor's loss and capacitance
    loss, load, coupling = 1e-3, omega * 0.6e-12, omega * 2e-12
    denominator = loss ** 2 + (load + coupling) ** 2
    assert result.real == pytest.approx(loss * coupling ** 2 / denominator, rel=1e-9)
    assert result.imag == pytest.approx(coupling * (loss ** 2 + load * (load + coupling)) / denominator, rel=1e-9)


def test_read_results():
    log = "noise\nresult level 0.7681\nresult cv0 1.2e-12\n"
    assert read_results(log, ["level", "cv0"]) == {"level": 0.7681, "cv0": 1.2e-12}
    with pytest.raises(MeasureError):
        read_results(log, ["level", "missing"])
    with pytest.raises(MeasureError):
        read_results("result level abc\n", ["level"])
    with pytest.raises(MeasureError):
        read_results("result level nan\n", ["level"])


def test_element_nets():
    assert element_nets("xs0 a0 on0 b0 vss sky130_fd_pr__nfet_01v8 w=9.2") == ("xs0", ["a0", "on0", "b0", "vss"], "sky130_fd_pr__nfet_01v8")
    assert element_nets("cw0 a0 a1 8e-15") == ("cw0", ["a0", "a1"], "c")
    with pytest.raises(MeasureError):
        element_nets("q1 a b c npn")


def test_core_parts_sort_the_blocks():
    parts = CoreParts((CASES / "model_core.spice").read_text())
    assert sorted(item[1] for item in parts.pairs) == ["xmn1", "xmn2", "xmp1", "xmp2"]
    assert sorted(item[1] for item in parts.varactors) == ["xmvn", "xmvp"]
    assert parts.tail == "tail"
    assert sorted(item[1] for item in parts.gate_network) == ["cw0", "x1", "x2", "x3", "x4"]
    assert sorted(item[1] for item in parts.bank) == ["x5", "x6"]
    assert parts.gate_order() == ("gatep", "gaten")

    # Every element lies in exactly one block
    names = [line.split()[0] for line in parts.passive]
    assert sorted(names) == ["cw1", "cw2", "x5", "x6", "x7", "xmtail", "xs0"]
    assert sorted(line.split()[0] for line in parts.nobank) == ["cw1", "cw2", "x7", "xmtail", "xs0"]


def test_core_parts_need_the_pairs():
    text = (CASES / "model_core.spice").read_text().replace("xmn2 outn outp", "xmn2 outn nowhere")
    with pytest.raises(MeasureError):
        CoreParts(text)
    with pytest.raises(MeasureError):
        CoreParts("* no core\n")


def test_step_toward_typical():
    assert step_toward_typical(1.7, 1.8, 0.1) == 0.1
    assert step_toward_typical(1.9, 1.8, 0.1) == -0.1
    assert step_toward_typical(85.0, 27.0, 20.0) == -20.0
    assert step_toward_typical(-40.0, 27.0, 20.0) == 20.0


def full_values():
    values = {name: 1.0 for name in SCALARS}
    values.update({name: np.ones(length) for name, length in LISTS.items()})
    return values


def test_write_parameters(tmp_path):
    path = tmp_path / "file.parameters"
    write_parameters(path, full_values(), "tt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by benches/model_blocks.py") and "--corner tt" in lines[0]
    names = [line.split()[0] for line in lines if not line.startswith("#")]
    assert sorted(names) == sorted(list(SCALARS) + list(LISTS))


def test_write_parameters_rejects_missing_and_short(tmp_path):
    values = full_values()
    del values["inductance_h"]
    with pytest.raises(MeasureError):
        write_parameters(tmp_path / "a", values, "tt")
    values = full_values()
    values["pair_amplitude_v"] = np.ones(3)
    with pytest.raises(MeasureError):
        write_parameters(tmp_path / "b", values, "tt")
    values = full_values()
    values["unknown_v"] = 1.0
    with pytest.raises(MeasureError):
        write_parameters(tmp_path / "c", values, "tt")
