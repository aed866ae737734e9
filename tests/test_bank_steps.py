"""Bank steps bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from bank_steps import CODES, MeasureError, code_steps  # noqa: E402

UNIT = 40e-15
FIXED = 480e-15


def binary_bank(weights):
    """Capacitance at every code of a bank whose bits hold the given numbers of units."""
    return np.array([FIXED + UNIT * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(CODES)])


def test_binary_bank_has_equal_steps():
    steps, worst, _ = code_steps(binary_bank((1, 2, 4, 8, 16)))
    assert steps == pytest.approx(np.ones(CODES - 1))
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_bit_3_at_half_size():
    # Bit 3 with 4 units: code 8 holds 4 units against code 7's 7, and code 16 holds 16 against code 15's 11,
    # in a span of 27 units over 31 steps
    steps, worst, code = code_steps(binary_bank((1, 2, 4, 4, 16)))
    mean = 27 / 31
    assert steps[7] == pytest.approx(-3 / mean)
    assert (worst, code) == pytest.approx((5 / mean - 1, 16))


def bank_of_steps(steps):
    assert len(steps) == CODES - 1 and sum(steps) == pytest.approx(CODES - 1)
    return FIXED + UNIT * np.concatenate(([0.0], np.cumsum(steps)))


def test_worst_step_in_both_orders():
    # A step 0.6 below the mean and two 0.3 above: the larger departure wins wherever it lies
    _, worst, code = code_steps(bank_of_steps([1.0] * 4 + [0.4] + [1.0] * 19 + [1.3, 1.3] + [1.0] * 5))
    assert (worst, code) == pytest.approx((-0.6, 5))
    _, worst, code = code_steps(bank_of_steps([1.0] * 4 + [1.3, 1.3] + [1.0] * 19 + [0.4] + [1.0] * 5))
    assert (worst, code) == pytest.approx((-0.6, 26))

    # A step 0.6 above the mean keeps its sign
    _, worst, code = code_steps(bank_of_steps([1.0] * 4 + [1.6] + [1.0] * 20 + [0.7, 0.7] + [1.0] * 4))
    assert (worst, code) == pytest.approx((0.6, 5))


def test_steps_reject_garbled_input():
    bank = binary_bank((1, 2, 4, 8, 16))
    with pytest.raises(MeasureError):
        code_steps(bank[:-1])
    with pytest.raises(MeasureError):
        code_steps(np.where(np.arange(CODES) == 3, np.nan, bank))
    with pytest.raises(MeasureError):
        code_steps(bank[::-1])
    with pytest.raises(MeasureError):
        code_steps([])
