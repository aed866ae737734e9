"""Sweep table tests"""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "sweep_table.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_table_keeps_order_and_failures(tmp_path):
    bench = tmp_path / "phase_noise"
    for name, text in [("tt_code_10.0", "code = 10\npn_1mhz_dbc = -114.5\n"),
                       ("tt_code_2.0", "code = 2\npn_1mhz_dbc = -113.0\n"),
                       ("tt_code_3.0", "phase_noise: failed\n")]:
        (bench / name).mkdir(parents=True)
        (bench / name / "command.log").write_text(text)
    table = tmp_path / "table.md"
    result = run(bench, table, "code", "pn_1mhz_dbc")
    assert result.returncode == 1
    rows = table.read_text().splitlines()
    assert rows[2] == "| tt_code_2.0 | 2 | -113.0 | ok |"
    assert rows[3] == "| tt_code_3.0 | - | - | failed, no code, pn_1mhz_dbc |"
    assert rows[4] == "| tt_code_10.0 | 10 | -114.5 | ok |"
    assert "3 runs, 1 failed" in rows[-1]


def test_all_runs_met_exits_zero(tmp_path):
    bench = tmp_path / "model_search"
    (bench / "tt").mkdir(parents=True)
    (bench / "tt" / "command.log").write_text("error_pct = 0.2\n")
    assert run(bench, tmp_path / "table.md", "error_pct").returncode == 0


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "none", tmp_path / "table.md", "code").returncode == 1
