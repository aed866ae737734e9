"""Phase-noise code search tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import phase_noise  # noqa: E402
from oscillator_measure import MeasureError  # noqa: E402

TARGET = phase_noise.TARGET_HZ


def bank(frequency_16, step=0.0062):
    """Frequencies of a bank that falls by a fixed ratio a code, with code 16 at the given frequency."""
    return {code: frequency_16 * (1 - step) ** (code - 16) for code in range(32)}


class Counter:
    def __init__(self, table):
        self.table, self.codes = table, []

    def __call__(self, code):
        self.codes.append(code)
        return self.table[code]


def nearest(table):
    return min(table, key=lambda code: abs(table[code] - TARGET))


def test_finds_the_nearest_code_over_the_spread():
    # Move the whole bank from 12% slow to 12% fast, which takes the answer from code 0 to code 31
    print("phase_noise search: nearest code over the spread", flush=True)
    for scale in np.linspace(0.88, 1.12, 241):
        table = bank(1.79 * scale * 1e9)
        code, found = phase_noise.nearest_code(Counter(table))
        assert code == nearest(table), scale
        assert found[code] == table[code]


def test_takes_three_runs_near_the_guess():
    # A bank 2% fast at code 16 needs code 19 or 20, which a walk from code 16 reaches only in four runs
    print("phase_noise search: runs from a good guess", flush=True)
    for frequency_16 in (1.7931e9, 1.8068e9, 1.836e9, 1.842e9, 1.771e9):
        counter = Counter(bank(frequency_16))
        code, _ = phase_noise.nearest_code(counter)
        assert code == nearest(counter.table)
        assert counter.codes[0] == 16
        assert len(counter.codes) <= 3, counter.codes


def test_takes_the_nearer_of_unequal_neighbours_in_both_orders():
    print("phase_noise search: nearer neighbour, either side", flush=True)
    table = bank(1.8e9)
    table[15], table[16] = TARGET + 2e6, TARGET - 5e6
    assert phase_noise.nearest_code(Counter(table))[0] == 15
    table[15], table[16] = TARGET + 5e6, TARGET - 2e6
    assert phase_noise.nearest_code(Counter(table))[0] == 16


def test_stops_at_the_ends_of_the_bank():
    print("phase_noise search: bank ends", flush=True)
    assert phase_noise.nearest_code(Counter(bank(2.2e9)))[0] == 31
    assert phase_noise.nearest_code(Counter(bank(1.4e9)))[0] == 0


def test_fails_on_a_bank_that_does_not_fall():
    print("phase_noise search: frequency rising with the code", flush=True)
    table = bank(1.8e9)
    table[17] = table[15] * 1.01
    with pytest.raises(MeasureError):
        phase_noise.nearest_code(Counter({code: table[code] for code in range(32)}), first=16)


def test_fails_on_a_missing_frequency():
    print("phase_noise search: code 16 gives no frequency", flush=True)
    table = bank(1.8e9)
    table[16] = float("nan")
    with pytest.raises(MeasureError):
        phase_noise.nearest_code(Counter(table))
