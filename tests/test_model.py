"""Model bench tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from model import CODES, MeasureError, core_ports, read_search, read_sweep, spread_reach, tank_scale, worst_error  # noqa: E402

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


def test_tank_scale_known_answers():
    # A tank 8% slow has 1/0.92^2 of its L times C, and one 10% fast 1/1.1^2
    assert tank_scale(-0.08) == pytest.approx(1.181474, rel=1e-6)
    assert tank_scale(0.10) == pytest.approx(0.826446, rel=1e-6)
    with pytest.raises(MeasureError):
        tank_scale(0.6)


def bank(slow_edge, fast_edge):
    """Search error of a bank that reaches 1.8 GHz within 0.3% between two spreads and misses by 1.5% outside."""
    def error_at(spread):
        return 0.3 if -slow_edge - 1e-9 <= spread <= fast_edge + 1e-9 else 1.5
    return error_at


def test_spread_reach_known_answer_in_both_directions():
    error_at = bank(0.093, 0.121)
    assert spread_reach(error_at, -1)[:2] == pytest.approx((9.3, 9.4))
    assert spread_reach(error_at, 1)[:2] == pytest.approx((12.1, 12.2))
    error_at = bank(0.121, 0.093)
    assert spread_reach(error_at, -1)[:2] == pytest.approx((12.1, 12.2))
    assert spread_reach(error_at, 1)[:2] == pytest.approx((9.3, 9.4))


def test_spread_reach_stops_at_the_first_miss():
    # A miss at 3% alone ends the reach, though the search ends within the limit beyond it
    def error_at(spread):
        return 0.9 if abs(spread + 0.03) < 1e-9 else 0.1
    reach, end, reason = spread_reach(error_at, -1)
    assert (reach, end) == pytest.approx((2.9, 3.0))
    assert "0.9000% off" in reason


def test_spread_reach_ends_where_the_model_stops():
    def error_at(spread):
        if spread > 0.05 - 1e-9:
            raise MeasureError("search failed with status 1; see reach_fast.log")
        return 0.2
    reach, end, reason = spread_reach(error_at, 1)
    assert (reach, end) == pytest.approx((4.9, 5.0))
    assert "stopped" in reason


def test_spread_reach_holds_over_its_whole_span():
    reach, end, _ = spread_reach(lambda spread: 0.1, 1)
    assert reach == pytest.approx(25.0) and end is None


def test_spread_reach_rejects_garbled_errors():
    with pytest.raises(MeasureError):
        spread_reach(lambda spread: float("nan"), -1)
    with pytest.raises(MeasureError):
        spread_reach(lambda spread: "0.2", -1)
    with pytest.raises(MeasureError):
        spread_reach(lambda spread: -0.1, 1)
    with pytest.raises(MeasureError):
        spread_reach(lambda spread: 0.1, 0)
