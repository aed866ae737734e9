"""Logic bench measurement tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from logic import BenchError, boundary_counts, parse, summarise, worst_error  # noqa: E402

TARGETS = [46, 46, 90, 180, 180, 450, 450]


def walk_case(key, offset, error_pct, reach=1, fail=0):
    """One walk case whose every window lies offset counts from its target."""
    lines = [f"case {key} spread_walk"]
    for index, target in enumerate(TARGETS, 1):
        exact = target + offset
        lines.append(f"window {key} {index} {target} {exact:.6f} {int(exact + 0.5)} 16")
    lines.append(f"reach {key} {reach}")
    lines.append(f"result {key} checks=40 failed=0 code=16 done=1 fail={fail} done_cycle=560 error_pct={error_pct:.4f}")
    return lines


def bench_log(first_error=0.3, second_error=0.6):
    lines = ["note bench at vdd 1.800 V"]
    lines += walk_case("walk_-0.0100", -0.75, first_error)
    lines += walk_case("walk_+0.0100", -0.25, second_error)
    lines += ["case toggle_window_3 enable_toggle",
              "check toggle_window_3 clean_search FAIL done 1 fail 0 code 15, 16 without the toggle",
              "window toggle_window_3 1 46 45.750000 46 16",
              "result toggle_window_3 checks=50 failed=1 code=15 done=1 fail=0 done_cycle=560 error_pct=0.7000",
              "end",
              "- Verilator: $finish at 23ms"]
    return lines


def test_known_answer():
    figures, notes = summarise(parse(bench_log()))
    assert figures["cases"] == 3
    assert figures["cases_spread_walk"] == 2
    assert figures["cases_enable_toggle"] == 1
    assert figures["cases_reference_absent"] == 0
    assert figures["checks"] == 130
    assert figures["failures"] == 1
    assert figures["worst_error_pct"] == pytest.approx(0.6)
    for index in range(1, 8):
        assert figures[f"window_{index}_rounded_down"] == 1
        assert figures[f"window_{index}_rounded_up"] == 1
    assert any("walk_+0.0100" in note for note in notes)


def test_rounding_sides_and_edges():
    windows = [("a", 1, 45, 44.0, 44, 16), ("a", 1, 45, 44.4999, 44, 16), ("a", 1, 45, 44.5, 45, 16),
               ("a", 1, 45, 44.9999, 45, 16), ("a", 1, 45, 45.0, 45, 16), ("a", 1, 45, 43.9999, 44, 16),
               ("b", 1, 45, 44.7, 45, 16)]
    counts = boundary_counts(windows, {"a"})
    assert counts[1] == [2, 2]
    assert counts[2] == [0, 0]


def test_one_sided_window_is_a_failure():
    lines = [line for line in bench_log() if not line.startswith("window walk_+0.0100 4 ")]
    figures, notes = summarise(parse(lines))
    assert figures["window_4_rounded_up"] == 0
    assert figures["failures"] == 2
    assert any("window 4" in note for note in notes)


def test_worst_error_in_both_orders():
    results = {"low": {"error_pct": 0.2}, "high": {"error_pct": 0.7}}
    assert worst_error(results, ["low", "high"]) == ("high", 0.7)
    assert worst_error(results, ["high", "low"]) == ("high", 0.7)
    figures, _ = summarise(parse(bench_log(first_error=0.6, second_error=0.3)))
    assert figures["worst_error_pct"] == pytest.approx(0.6)


def test_cases_out_of_reach_are_left_out_of_the_worst():
    figures, _ = summarise(parse(bench_log(first_error=0.3, second_error=5.0)[:1] + walk_case("walk_-0.0100", -0.75, 0.3)
                                 + walk_case("walk_+0.0100", -0.25, 5.0, reach=0) + ["end"]))
    assert figures["worst_error_pct"] == pytest.approx(0.3)
    assert figures["walk_cases_out_of_reach"] == 1


def test_walk_cases_with_fail_are_counted():
    print("logic bench: one walk case of three raises fail", flush=True)
    lines = (["note bench"] + walk_case("walk_-0.0800", -0.25, 1.2, reach=0, fail=1) + walk_case("walk_-0.0790", -0.75, 0.7, reach=0)
             + walk_case("walk_+0.0100", -0.25, 0.3) + ["case outside_-0.2500 outside_walk", "reach outside_-0.2500 0",
             "result outside_-0.2500 checks=30 failed=0 code=0 done=1 fail=1 done_cycle=560 error_pct=18.0000", "end"])
    figures, _ = summarise(parse(lines))
    assert figures["walk_cases_out_of_reach"] == 2
    assert figures["walk_cases_with_fail"] == 1
    assert figures["failures"] == 0


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if line != "end"],
    lambda lines: [line for line in lines if not line.startswith("result toggle")],
    lambda lines: [line.replace("45.750000", "forty") for line in lines],
    lambda lines: [line.replace("failed=1", "failed=one") for line in lines],
    lambda lines: [line.replace("enable_toggle", "unknown_kind") for line in lines],
    lambda lines: lines[:3] + ["segmentation fault"] + lines[3:],
    lambda lines: [],
])
def test_garbled_log_fails(change):
    with pytest.raises(BenchError):
        summarise(parse(change(bench_log())))


def test_walk_without_reach_fails():
    lines = [line for line in bench_log() if not line.startswith("reach walk_-")]
    with pytest.raises(BenchError):
        parse(lines)


def test_walk_never_in_reach_is_a_failure():
    lines = [line.replace(" 1", " 0") if line.startswith("reach ") else line for line in bench_log()]
    figures, notes = summarise(parse(lines))
    assert "worst_error_pct" not in figures
    assert figures["failures"] == 2
    assert any("reach" in note for note in notes)
