"""Phase-noise resumed injection tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import phase_noise  # noqa: E402
from oscillator_measure import MeasureError, move_breakpoint, resume_ngspice, run_ngspice, spice_number  # noqa: E402

# A diode-loaded RC low-pass at -40 C, whose diode current depends on the temperature
CIRCUIT = """v1 a 0 sin(0 1 100meg)
r1 a b 1k
c1 b 0 1p
d1 b 0 clamp
.model clamp d is=1e-14
.temp -40
"""
SETTLE_CORNER = "3.000000e-08"
PULSE_CORNER = "3.004300e-08"
PULSE = "iinject 0 b pwl(0 0 {corner} 0 3.004500e-08 1e-03 3.004700e-08 0)\n"


def from_start(folder):
    run_ngspice(folder, "start", f"Start\n{CIRCUIT}{PULSE.format(corner=PULSE_CORNER)}{phase_noise.TEMPERATURE_SYNC}"
                ".ic v(b)=0.3\n.control\ntran 0.1n 60n 0 0.1n\nwrdata start.dat v(b)\n.endc\n.end\n")
    return np.loadtxt(folder / "start.dat")


def resumed(folder, commands):
    """Waveform resumed from a snapshot taken with the settle corner pending and moved to the pulse's corner."""
    log = run_ngspice(folder, "settle", f"Settle\n{CIRCUIT}iinject 0 b pwl(0 0 {SETTLE_CORNER} 0)\n{phase_noise.TEMPERATURE_SYNC}"
                      ".ic v(b)=0.3\n.control\nstop after 150\ntran 0.1n 60n 0 0.1n\nprint vecmax(time)\nsnsave settle.snap\n.endc\n.end\n")
    assert "vecmax(time)" in log
    state = (folder / "settle.snap").read_bytes()
    (folder / "moved.snap").write_bytes(move_breakpoint(state, spice_number(SETTLE_CORNER), spice_number(PULSE_CORNER)))
    resume_ngspice(folder, "resumed", f"Resumed\n{CIRCUIT}{PULSE.format(corner=PULSE_CORNER)}{phase_noise.TEMPERATURE_SYNC}"
                   ".save b\n.end\n", "moved.snap", commands + ["resume", "wrdata resumed.dat v(b)"])
    return np.loadtxt(folder / "resumed.dat")


def test_resumed_run_follows_the_run_from_the_start(tmp_path):
    # The resumed run must take the same steps as the run from the start and land on the moved pulse
    print("phase_noise resume: a pulse after a moved breakpoint at -40 C", flush=True)
    start = from_start(tmp_path)
    later = resumed(tmp_path, ["altermod temperature_sync tc1 = 0"])
    tail = start[start[:, 0] >= later[0, 0]]
    assert len(tail) == len(later)
    assert np.array_equal(tail[:, 0], later[:, 0])
    assert np.max(np.abs(tail[:, 1] - later[:, 1])) < 1e-12
    assert np.any(np.isclose(later[:, 0], spice_number(PULSE_CORNER), rtol=0, atol=1e-21))


def test_resumed_run_without_the_temperature_update_drifts(tmp_path):
    # Without the model change the diode runs at 27 C, which the comparison must see
    print("phase_noise resume: the same run without the temperature update", flush=True)
    start = from_start(tmp_path)
    later = resumed(tmp_path, [])
    tail = start[start[:, 0] >= later[0, 0]]
    assert np.max(np.abs(tail[:len(later), 1] - later[:len(tail), 1])) > 1e-3


def test_resumed_run_from_a_garbled_snapshot_fails(tmp_path):
    print("phase_noise resume: a truncated snapshot", flush=True)
    run_ngspice(tmp_path, "settle", f"Settle\n{CIRCUIT}iinject 0 b pwl(0 0 {SETTLE_CORNER} 0)\n{phase_noise.TEMPERATURE_SYNC}"
                ".control\nstop after 150\ntran 0.1n 60n 0 0.1n\nsnsave settle.snap\n.endc\n.end\n")
    state = (tmp_path / "settle.snap").read_bytes()
    (tmp_path / "short.snap").write_bytes(state[:len(state) // 2])
    with pytest.raises(MeasureError):
        move_breakpoint(state[:len(state) // 2], spice_number(SETTLE_CORNER), spice_number(PULSE_CORNER))
    with pytest.raises(MeasureError):
        resume_ngspice(tmp_path, "resumed", f"Resumed\n{CIRCUIT}{phase_noise.TEMPERATURE_SYNC}.save b\n.end\n", "short.snap",
                       ["altermod temperature_sync tc1 = 0", "resume", "wrdata resumed.dat v(b)"])
