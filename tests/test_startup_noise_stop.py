"""Start-up bench noise stop tests"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["startup.sp", "core_startup.sp"]

# Tank stand-in whose swing is set for each code and, at code 31, steps at a whole number of periods
CIRCUIT = """Tank stand-in for the start-up benches' control
.param code=16 ts_noise=30p sigma=0 en_start=0 vdd=1.8
vsupply vdd 0 {{vdd}}
vswing_16 outp swing_a sin(0 {{{swing_16}*(1 - floor(code/31))}} 1.8g)
vswing_31 swing_a swing_b sin(0 {{{early_31}*floor(code/31)}} 1.8g)
vswing_31_late swing_b 0 sin(0 {{({late_31} - {early_31})*floor(code/31)}} 1.8g {rise_at})
voutn outn 0 0
inoise outp outn dc 0 ac 1 trrandom(2 {{ts_noise}} 0 {{sigma}})
"""


def bench_control(deck):
    text = (ROOT / "benches" / deck).read_text()
    control = re.search(r"(?ms)^\.control$.*^\.endc$", text)
    assert control, f"benches/{deck} holds no control section"
    return control.group(0)


def run_bench(folder, deck, swing_16, early_31, late_31, rise_at="0"):
    circuit = CIRCUIT.format(swing_16=swing_16, early_31=early_31, late_31=late_31, rise_at=rise_at)
    (folder / deck).write_text(circuit + bench_control(deck) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600)
    print(f"{deck}: code 16 at {swing_16} V, code 31 at {early_31} V and from {rise_at} s at {late_31} V, "
          f"exit {result.returncode}")
    return result.stdout + result.stderr


def amplitude(log):
    found = re.findall(r"(?m)^amplitude_v = (\S+)$", log)
    return [float(value) for value in found]


@pytest.mark.parametrize("deck", DECKS)
def test_smaller_code_is_reported_in_either_order(tmp_path, deck):
    found = amplitude(run_bench(tmp_path, deck, swing_16=1.0, early_31=0.5, late_31=0.5))
    assert len(found) == 1 and abs(found[0] - 0.5) < 0.002
    found = amplitude(run_bench(tmp_path, deck, swing_16=0.5, early_31=1.0, late_31=1.0))
    assert len(found) == 1 and abs(found[0] - 0.5) < 0.002


@pytest.mark.parametrize("deck", DECKS)
def test_swing_under_5_mv_at_the_noise_stop_reports_no_amplitude(tmp_path, deck):
    log = run_bench(tmp_path, deck, swing_16=1.0, early_31=0.004, late_31=1.0, rise_at="60n")
    assert amplitude(log) == []
    assert "under 5 mV" in log


@pytest.mark.parametrize("deck", DECKS)
def test_swing_over_5_mv_at_the_noise_stop_is_reported(tmp_path, deck):
    found = amplitude(run_bench(tmp_path, deck, swing_16=1.0, early_31=0.008, late_31=0.9, rise_at="60n"))
    assert len(found) == 1 and abs(found[0] - 0.9) < 0.002
