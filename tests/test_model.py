"""Model bench tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from model import CODES, MeasureError, core_ports, read_search, read_sweep, worst_error  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_worst_error_known_answer():
    error, code = worst_error([1.01e9, 2.0e9, 3.0e9], [1.0e9, 2.0e9, 3.0e9])
    assert error == pytest.approx(1.0)
    assert code == 0


def test_worst_error_in_both_orders():
    # The larger error is picked wherever it lies, and a model below the transistors counts as much as one above
    assert worst_error([1.002e9, 0.995e9], [1e9, 1e9]) == pytest.approx((0.5, 1))
    assert worst_error([0.995e9, 1.002e9], [1e9, 1e9]) == pytest.approx((0.5, 0))


def test_worst_error_rejects_garbled_lists():
    with pytest.raises(MeasureError):
        worst_error([1e9, 2e9], [1e9])
    with pytest.raises(MeasureError):
        worst_error([1e9, float("nan")], [1e9, 1e9])
    with pytest.raises(MeasureError):
        worst_error([1e9, 1e9], [1e9, 0.0])
    with pytest.raises(MeasureError):
        worst_error([], [])


def sweep_text(skip=None, repeat=None, finished=True):
    lines = []
    for code in range(CODES):
        if code == skip:
            continue
        lines.append(f"code {code} frequency_hz {1.9e9 - code * 1e7:.6e} amplitude_v 1.30000 supply_current_a 4.300000e-03")
        if code == repeat:
            lines.append(lines[-1])
        if code == 16:
            lines.append("pushing_hz_per_a -3.500000e+10 amplitude_v_per_a 1.500000e+02 supply_current_step_a 2.000000e-04 at code 16")
    if finished:
        lines.append("sweep done")
    return "\n".join(lines) + "\n"


def test_read_sweep():
    table, pushing, amplitude = read_sweep(sweep_text())
    assert table.shape == (CODES, 3)
    assert table[0, 0] == pytest.approx(1.9e9)
    assert table[31, 0] == pytest.approx(1.59e9)
    assert pushing == pytest.approx(-3.5e10)
    assert amplitude == pytest.approx(150)


def test_read_sweep_rejects_garbled_output():
    with pytest.raises(MeasureError):
        read_sweep(sweep_text(skip=7))
    with pytest.raises(MeasureError):
        read_sweep(sweep_text(repeat=7))
    with pytest.raises(MeasureError):
        read_sweep(sweep_text(finished=False))
    with pytest.raises(MeasureError):
        read_sweep(sweep_text().replace("code 3 frequency_hz 1.870000e+09", "code 3 frequency_hz -1.870000e+09"))


SEARCH = """decision 1 cycle 24 count 43 code 8
decision 2 cycle 44 count 45 code 4
decision 3 cycle 84 count 89 code 7
decision 4 cycle 152 count 179 code 9
decision 5 cycle 220 count 181 code 8
decision 6 cycle 384 count 449 code 9
decision final cycle 548 count 451 code 8
code = 8
frequency_hz = 1.8034e9
error_pct = 0.19
initial_frequency_hz = 1.7129e9
initial_error_pct = -4.84
done_cycle = 550
fail = 0
"""


def test_read_search():
    found, decisions = read_search(SEARCH)
    assert found["code"] == 8
    assert found["error_pct"] == pytest.approx(0.19)
    assert found["initial_error_pct"] == pytest.approx(-4.84)
    assert decisions[-1] == ("final", "548", "451", "8")


def test_read_search_rejects_garbled_output():
    with pytest.raises(MeasureError):
        read_search(SEARCH.replace("error_pct = 0.19\n", ""))
    with pytest.raises(MeasureError):
        read_search(SEARCH.replace("error_pct = 0.19", "error_pct = x"))
    with pytest.raises(MeasureError):
        read_search(SEARCH.replace("decision 6 cycle 384 count 449 code 9\n", ""))
    with pytest.raises(MeasureError):
        read_search(SEARCH + "code = 9\n")


def test_core_ports():
    assert core_ports((CASES / "model_core.spice").read_text())[6:8] == ("outp", "outn")
    with pytest.raises(MeasureError):
        core_ports(".subckt honlo_core vdd vss outp outn\n.ends\n")
