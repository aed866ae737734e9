"""Phase-noise curve tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import phase_noise  # noqa: E402
from oscillator_measure import MeasureError  # noqa: E402


def test_white_term_falls_20_db_a_decade():
    print("phase_noise curve: white term alone", flush=True)
    white = [(1e-22, 1e10)]
    curve = phase_noise.offset_curve(white, {1e5: [], 1e6: []})
    assert curve[1e5] - curve[1e6] == pytest.approx(20.0, abs=1e-9)
    expected = 10 * math.log10(1e-22 * 1e20 / (8 * math.pi ** 2 * 1e12))
    assert curve[1e6] == pytest.approx(expected, abs=1e-9)


def test_flicker_term_falls_30_db_a_decade():
    # A baseband density that falls as 1/f, with a white term far below it
    print("phase_noise curve: baseband term with a 1/f density", flush=True)
    white = [(1e-30, 1e10)]
    baseband = {offset: [(1e-16 / offset, 1e10)] for offset in (1e5, 1e6)}
    curve = phase_noise.offset_curve(white, baseband)
    assert curve[1e5] - curve[1e6] == pytest.approx(30.0, abs=1e-3)


def test_corner_lies_where_the_terms_are_equal():
    # Equal terms at 1 MHz add 3 dB, whichever order they come in
    print("phase_noise curve: the 1/f^3 corner at 1 MHz", flush=True)
    white = [(1e-22, 1e10)]
    baseband = {1e6: [(1e-22, 1e10)]}
    one = phase_noise.offset_curve(white, baseband)[1e6]
    alone = phase_noise.offset_curve(white, {1e6: []})[1e6]
    assert one - alone == pytest.approx(10 * math.log10(2), abs=1e-9)
    swapped = phase_noise.offset_curve([(1e-22, 1e10)], {1e6: [(1e-22, 1e10)]})[1e6]
    assert swapped == pytest.approx(one, abs=1e-12)


def test_missing_terms_fail():
    print("phase_noise curve: missing terms must fail", flush=True)
    with pytest.raises(MeasureError):
        phase_noise.offset_curve([], {1e6: [(1e-22, 1e10)]})
    with pytest.raises(MeasureError):
        phase_noise.offset_curve([(1e-22, 1e10)], {})
    with pytest.raises(MeasureError):
        phase_noise.offset_curve([(float("nan"), 1e10)], {1e6: []})


def test_curve_names():
    print("phase_noise curve: figure names", flush=True)
    assert phase_noise.curve_name(1e5) == "pn_100khz_dbc"
    assert phase_noise.curve_name(3e5) == "pn_300khz_dbc"
    assert phase_noise.curve_name(1e6) == "pn_1mhz_dbc"
    assert phase_noise.curve_name(1e7) == "pn_10mhz_dbc"
    with pytest.raises(MeasureError):
        phase_noise.curve_name(150.5)
