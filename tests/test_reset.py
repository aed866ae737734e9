"""Reset test output parsing tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from reset import ResetError, read_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    return read_figures((CASES / name).read_text())


def test_clean_output():
    assert read_case("reset_clean.log") == {"unknown_outputs": 0, "samples": 1329, "scenario_errors": 0}


def test_unknowns_counted():
    assert read_case("reset_unknowns.log")["unknown_outputs"] == 1286


def test_missing_figure_fails():
    with pytest.raises(ResetError, match="no unknown_outputs"):
        read_case("reset_no_figure.log")


def test_garbled_figure_fails():
    with pytest.raises(ResetError, match="unparsed"):
        read_case("reset_garbled.log")


def test_unfinished_run_fails():
    with pytest.raises(ResetError, match="did not finish"):
        read_case("reset_unfinished.log")


def test_empty_output_fails():
    with pytest.raises(ResetError):
        read_figures("")


def test_scenario_error_counted():
    figures = read_case("reset_scenario_error.log")
    assert figures["scenario_errors"] == 1
    assert figures["unknown_outputs"] == 0
