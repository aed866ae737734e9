"""Whole-circuit measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import whole_circuit  # noqa: E402
from oscillator_measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 0.05e-9
CASES = Path(__file__).resolve().parent / "cases"


def square(time, frequency_hz, start=0.0):
    phase = (time - start) * frequency_hz
    return np.where((phase % 1.0) < 0.5, VDD, 0.0) * (time >= start)


def search(vco_hz, codes, windows, stop, done_at=None):
    """Waveforms of a search: run windows, div gated by run, and code steps after each window."""
    time = np.arange(0, stop, STEP)
    run = np.zeros_like(time)
    for opening, closing in windows:
        run[(time >= opening) & (time < closing)] = VDD
    if done_at is not None:
        run[time >= done_at] = VDD
    gated = square(time, vco_hz / 16) * (run > 0)
    code = np.full_like(time, codes[0], dtype=int)
    for (opening, closing), value in zip(windows, codes[1:]):
        code[time >= closing + 50e-9] = value
    waves = {"en": np.where(time > 50e-9, VDD, 0.0), "div": gated, "run": run, "fail": 0 * time,
             "done": np.where(time > (done_at or stop * 2), VDD, 0.0), "gate": 0.5 + 0 * time,
             "bias": 0.65 + 0 * time, "tail": -4.2e-3 + 0 * time}
    for bit in range(5):
        waves[f"code{bit}"] = np.where((code >> bit) & 1, VDD, 0.0)
    return time, waves


def test_counts_margins_and_time_of_two_fast_decisions():
    # 1.9 GHz counts 47 or 48 in 400 ns, above the package's 46, so the code rises twice
    windows = [(300e-9, 700e-9), (850e-9, 1250e-9)]
    time, waves = search(1.9e9, [16, 24, 28], windows, 1.6e-6)
    figures = whole_circuit.decisions(time, waves, VDD)
    assert figures["count_1"] in (47, 48)
    assert figures["margin_1"] == figures["count_1"] - whole_circuit.early_targets()[0]
    assert (figures["code_1"], figures["code_2"]) == (24, 28)
    assert figures["f_ghz_1"] == pytest.approx(1.9, rel=1e-3)
    assert figures["time_us"] == pytest.approx((1250e-9 + 50e-9 - 50e-9) * 1e6, abs=0.01)


def test_early_targets_from_the_package():
    print("whole circuit: early targets read from a package case", flush=True)
    assert whole_circuit.early_targets(CASES / "targets_pkg.sv") == (44, 47)


@pytest.mark.parametrize("targets", [(44, 47), (47, 44)])
def test_margins_follow_each_decisions_target(targets):
    print(f"whole circuit: margins against targets {targets}", flush=True)
    windows = [(300e-9, 700e-9), (850e-9, 1250e-9)]
    time, waves = search(1.9e9, [16, 24, 28], windows, 1.6e-6)
    figures = whole_circuit.decisions(time, waves, VDD, targets)
    assert figures["margin_1"] == figures["count_1"] - targets[0]
    assert figures["margin_2"] == figures["count_2"] - targets[1]


def test_missing_or_garbled_package_fails(tmp_path):
    with pytest.raises(MeasureError, match="SECOND_TARGET"):
        whole_circuit.early_targets(CASES / "targets_pkg_garbled.sv")
    with pytest.raises(MeasureError, match="missing"):
        whole_circuit.early_targets(tmp_path / "absent.sv")


def test_gate_is_averaged_over_the_swing():
    # A 0.6 V swing at 1.8 GHz on a 0.2 V level reads 0.2 V, at whatever phase the window opens
    print("whole circuit: gate level under a tank swing", flush=True)
    windows = [(300.1e-9, 700e-9), (850.2e-9, 1250e-9)]
    time, waves = search(1.9e9, [16, 24, 28], windows, 1.6e-6)
    waves["gate"] = 0.2 + 0.6 * np.sin(2 * np.pi * 1.8e9 * time) + np.where(time > 800e-9, 0.1, 0.0)
    figures = whole_circuit.decisions(time, waves, VDD)
    assert figures["gate_v_1"] == pytest.approx(0.2, abs=0.02)
    assert figures["gate_v_2"] == pytest.approx(0.3, abs=0.02)


@pytest.mark.parametrize("first, last", [(4.2e-3, 4.0e-3), (4.0e-3, 4.2e-3)])
def test_tail_current_in_the_first_and_last_windows(first, last):
    # The PMOS drain current is negative, and a ripple at the VCO frequency averages out
    print(f"whole circuit: tail current from {first * 1e3} to {last * 1e3} mA", flush=True)
    windows = [(300e-9, 700e-9), (850e-9, 1250e-9)]
    time, waves = search(1.9e9, [16, 24, 28], windows, 1.6e-6)
    level = np.where(time < 800e-9, first, last)
    waves["tail"] = -level * (1 + 0.3 * np.sin(2 * np.pi * 3.6e9 * time))
    waves["bias"] = np.where(time < 800e-9, 0.650, 0.652)
    figures = whole_circuit.decisions(time, waves, VDD)
    assert figures["tail_first_ma"] == pytest.approx(first * 1e3, rel=0.01)
    assert figures["tail_last_ma"] == pytest.approx(last * 1e3, rel=0.01)
    assert figures["tail_drift_pct"] == pytest.approx(100 * (last - first) / first, abs=0.2)
    assert figures["tail_gate_drift_mv"] == pytest.approx(2.0, abs=0.01)


def test_tail_without_current_fails():
    windows = [(300e-9, 700e-9), (850e-9, 1250e-9)]
    time, waves = search(1.9e9, [16, 24, 28], windows, 1.6e-6)
    waves["tail"] = 0 * time
    with pytest.raises(MeasureError):
        whole_circuit.decisions(time, waves, VDD)


def test_two_slow_decisions():
    windows = [(300e-9, 700e-9), (850e-9, 1250e-9)]
    time, waves = search(1.7e9, [16, 8, 4], windows, 1.6e-6)
    figures = whole_circuit.decisions(time, waves, VDD)
    assert figures["count_1"] in (42, 43)
    assert figures["margin_2"] < 0
    assert (figures["code_1"], figures["code_2"]) == (8, 4)


def test_step_against_its_count_fails():
    windows = [(300e-9, 700e-9), (850e-9, 1250e-9)]
    time, waves = search(1.7e9, [16, 8, 12], windows, 1.6e-6)
    with pytest.raises(MeasureError):
        whole_circuit.decisions(time, waves, VDD)


def test_frequency_after_done_and_error():
    windows = [(300e-9, 700e-9)]
    time, waves = search(1.79e9, [16, 21], windows, 2.0e-6, done_at=1.0e-6)
    figures = whole_circuit.calibration(time, waves, VDD)
    assert figures["f_ghz"] == pytest.approx(1.79, rel=1e-3)
    assert figures["error_pct"] == pytest.approx(100 * 0.01 / 1.8, rel=0.05)
    assert figures["code"] == 21
    assert figures["fail"] == 0


def test_cpu_rate_from_the_log():
    assert whole_circuit.cpu_rate("Total analysis time (seconds) = 320.5\n", 2e-6) == pytest.approx(160.25)
    with pytest.raises(MeasureError):
        whole_circuit.cpu_rate("", 2e-6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        whole_circuit.load(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        whole_circuit.load(garbled)
    short = tmp_path / "short.dat"
    short.write_text("\n".join("0 1 0 1" for _ in range(20)))
    with pytest.raises(MeasureError):
        whole_circuit.load(short)


def test_no_enable_fails():
    time, waves = search(1.8e9, [16, 24, 28], [(300e-9, 700e-9), (850e-9, 1250e-9)], 1.6e-6)
    waves["en"] = 0 * time
    with pytest.raises(MeasureError):
        whole_circuit.decisions(time, waves, VDD)
