"""Divide-by-16 bench check tests"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Ideal divider with a set latency after run rises and a set ratio at each input frequency
CIRCUIT = """Ideal divider for the div16 bench's control
.param freq=1.8e9 latency={latency} ratio={{freq > {ratio_from} ? {ratio} : 16}}
vdivider vdd_divider 0 1.8
rdivider vdd_divider 0 10k
vrun run 0 pulse(0 1.8 8n 100p 100p 30n 36n)
vlo lo 0 sin(0.9 0.9 {{freq}})
vout out 0 pulse(0 {level} {{8.05n + latency}} 10p 10p {{ratio/freq/2}} {{ratio/freq}})
"""


def bench_control():
    text = (ROOT / "benches" / "div16.sp").read_text()
    control = re.search(r"(?ms)^\.control$.*^\.endc$", text)
    assert control, "benches/div16.sp holds no control section"
    return control.group(0)


def run_bench(folder, latency="2n", ratio=16, ratio_from=1e12, level=1.8):
    deck = CIRCUIT.format(latency=latency, ratio=ratio, ratio_from=ratio_from, level=level)
    (folder / "div16.sp").write_text(deck + bench_control() + "\n.end\n")

    # Run the deck, whose failed measures of a short check run are expected
    result = subprocess.run(["ngspice", "-b", "div16.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    print(f"latency {latency}, ratio {ratio} from {ratio_from:g} Hz: exit {result.returncode}")
    return result.returncode, result.stdout + result.stderr


def search(folder, **divider):
    code, log = run_bench(folder, **divider)
    assert code == 0, "the bench failed"
    found = re.findall(r"(?m)^fmax_ghz = (\S+)$", log)
    assert len(found) == 1, "the bench printed no fmax_ghz"
    runs = len(re.findall(r"No\. of Data Rows", log))
    print(f"fmax {found[0]} GHz in {runs} runs")
    return float(found[0]), runs


def test_every_frequency_divides_in_short_runs(tmp_path):
    assert search(tmp_path) == (3.6, 6)


def test_division_by_32_ends_the_search(tmp_path):
    assert search(tmp_path, ratio=32, ratio_from=3.4e9) == (3.2, 6)
    assert search(tmp_path, ratio=32, ratio_from=2.0e9) == (1.8, 2)


def test_late_first_edge_runs_each_check_to_40_ns(tmp_path):
    assert search(tmp_path, latency="10n") == (3.6, 11)


def test_third_edge_past_40_ns_fails_at_1_8_ghz(tmp_path):
    assert search(tmp_path, latency="25n") == (0.0, 1)


def test_divider_that_never_rises_fails_the_bench(tmp_path):
    code, log = run_bench(tmp_path, level=0)
    assert code != 0
    assert "divider bench failed" in log
    assert not re.search(r"(?m)^fmax_ghz = ", log)
