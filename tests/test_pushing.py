"""Pushing sweep tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from oscillator_measure import MeasureError  # noqa: E402
from pushing import null_level  # noqa: E402

LEVELS = np.linspace(0, 1.8, 9)


def test_null_of_a_line():
    # -40 MHz/mA at 0 V rising by 50 MHz/mA per volt crosses zero at 0.8 V
    print("pushing: null of a straight line", flush=True)
    values = -40 + 50 * LEVELS
    assert null_level(LEVELS, values) == pytest.approx(0.8, abs=1e-12)
    assert null_level(LEVELS, -values) == pytest.approx(0.8, abs=1e-12)


def test_first_null_of_a_curve():
    # A parabola with roots at 0.5 and 1.3 V returns the lower root, within the interpolation's error
    print("pushing: first null of a curve", flush=True)
    values = (LEVELS - 0.5) * (LEVELS - 1.3)
    assert null_level(LEVELS, values) == pytest.approx(0.5, abs=0.03)
    assert null_level(LEVELS, -values) == pytest.approx(0.5, abs=0.03)
    assert null_level(LEVELS, (LEVELS - 1.3) * (LEVELS - 1.75)) == pytest.approx(1.3, abs=0.03)


def test_null_on_a_level():
    print("pushing: null that falls on a sweep level", flush=True)
    values = np.array([-3.0, -1.0, 0.0, 2.0, 5.0, 6.0, 7.0, 8.0, 9.0])
    assert null_level(LEVELS, values) == pytest.approx(LEVELS[2])


def test_no_null():
    print("pushing: one sign over the sweep", flush=True)
    assert null_level(LEVELS, -40 + 5 * LEVELS) is None
    assert null_level(LEVELS, 40 - 5 * LEVELS) is None


def test_garbled_sweeps_fail():
    print("pushing: missing, short and disordered sweeps", flush=True)
    values = -40 + 50 * LEVELS
    with pytest.raises(MeasureError):
        null_level(LEVELS, values[:-1])
    with pytest.raises(MeasureError):
        null_level(LEVELS[:1], values[:1])
    with pytest.raises(MeasureError):
        null_level(LEVELS, np.where(LEVELS > 1, np.nan, values))
    with pytest.raises(MeasureError):
        null_level(LEVELS[::-1], values)
