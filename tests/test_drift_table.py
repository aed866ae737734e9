"""Frequency drift table tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import drift_table  # noqa: E402


def log_text(frequencies):
    return "\n".join(f"tuning: code {code} f {value} GHz span 3.5 % at the lowest vtune 1.9 GHz at the highest 1.7 GHz"
                     for code, value in enumerate(frequencies)) + "\n"


def test_known_drift():
    # 1% down over 125 C is -80 ppm/C about the mean
    print("drift_table: 1% over 125 C", flush=True)
    cold = [2.0] * 32
    hot = [1.98] * 32
    drift = drift_table.drift_ppm_per_c([(-40.0, cold), (85.0, hot)])
    assert drift[0] == pytest.approx(-1e6 * 0.02 / 1.99 / 125, rel=1e-9)
    assert -81 < drift[0] < -80


def test_order_of_points_does_not_matter():
    print("drift_table: points in both orders", flush=True)
    cold = [2.0 + 0.01 * code for code in range(32)]
    hot = [1.9 + 0.01 * code for code in range(32)]
    first = drift_table.drift_ppm_per_c([(-40.0, cold), (85.0, hot)])
    second = drift_table.drift_ppm_per_c([(85.0, hot), (-40.0, cold)])
    assert first == second
    assert all(value < 0 for value in first)


def test_log_parse(tmp_path):
    print("drift_table: a tuning log's codes", flush=True)
    values = [2.0 - 0.01 * code for code in range(32)]
    assert drift_table.code_frequencies(log_text(values)) == pytest.approx(values)


def test_garbled_or_short_logs_fail():
    print("drift_table: garbled and short logs must fail", flush=True)
    with pytest.raises(drift_table.DriftError):
        drift_table.code_frequencies(log_text([2.0] * 31))
    with pytest.raises(drift_table.DriftError):
        drift_table.code_frequencies(log_text([2.0] * 32) + "tuning: code 3 f 1.9 GHz span 1 %\n")
    with pytest.raises(drift_table.DriftError):
        drift_table.code_frequencies("")
    with pytest.raises(drift_table.DriftError):
        drift_table.drift_ppm_per_c([(27.0, [2.0] * 32)])
    with pytest.raises(drift_table.DriftError):
        drift_table.drift_ppm_per_c([(27.0, [2.0] * 32), (27.0, [2.1] * 32)])


def test_sweep_folder(tmp_path):
    print("drift_table: a sweep folder and a missing run", flush=True)
    for temperature, scale in ((-40.0, 1.0), (85.0, 0.99)):
        folder = tmp_path / f"tt_temp_{temperature}_vdd_1.8"
        folder.mkdir()
        (folder / "run.log").write_text(log_text([2.0 * scale] * 32))
    sweep = drift_table.read_sweep(tmp_path)
    assert sorted(sweep) == ["tt"] and len(sweep["tt"]) == 2
    (tmp_path / "ff_cold_temp_27.0_vdd_1.8").mkdir()
    with pytest.raises(drift_table.DriftError, match="no run.log"):
        drift_table.read_sweep(tmp_path)
    with pytest.raises(drift_table.DriftError, match="no runs"):
        drift_table.read_sweep(tmp_path / "absent")
