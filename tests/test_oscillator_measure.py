"""Oscillator measurement tests"""

import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from oscillator_measure import (MeasureError, crossings, device_noise, frequency, injection_isf, isf_figures, mirror_error, mirrored_period, move_breakpoint,  # noqa: E402
                                periodic_resample, phase_noise_dbc, phase_shift, resume_ngspice, run_ngspice, spice_number)

F0 = 1.8e9
TIME = np.arange(0, 20e-9, 2e-12)


def sine(delay=0.0, frequency_hz=F0):
    return np.sin(2 * np.pi * frequency_hz * (TIME - delay))


def test_rising_crossings_of_a_sine():
    edges = crossings(TIME, sine())
    assert edges[0] == pytest.approx(1 / F0, abs=1e-15)
    assert edges[1] - edges[0] == pytest.approx(1 / F0, abs=1e-15)
    falling = crossings(TIME, sine(), rising=False)
    assert falling[0] == pytest.approx(0.5 / F0, abs=1e-15)


def test_frequency_of_a_sine():
    assert frequency(TIME, sine(), 1e-9) == pytest.approx(F0, rel=1e-6)
    assert frequency(TIME, sine(frequency_hz=F0 / 2), 1e-9) == pytest.approx(F0 / 2, rel=1e-6)


def test_phase_shift_sign_and_size():
    period = 1 / F0
    reference = crossings(TIME, sine())
    early = crossings(TIME, sine(delay=-1e-12))
    late = crossings(TIME, sine(delay=2e-12))
    assert phase_shift(reference, early, period, 5e-9) == pytest.approx(2 * math.pi * F0 * 1e-12, rel=1e-3)
    assert phase_shift(reference, late, period, 5e-9) == pytest.approx(-2 * math.pi * F0 * 2e-12, rel=1e-3)


def test_isf_rms_and_mean():
    phases = 2 * np.pi * np.arange(16) / 16
    rms, mean = isf_figures(3.0 * np.sin(phases))
    assert rms == pytest.approx(3.0 / math.sqrt(2), rel=1e-9)
    assert mean == pytest.approx(0.0, abs=1e-12)
    rms, mean = isf_figures(1.0 + 0 * phases, modulation=np.where(phases < np.pi, 2.0, 0.0))
    assert mean == pytest.approx(1.0)
    assert rms == pytest.approx(math.sqrt(2.0))


def test_injection_isf_keeps_the_odd_part():
    # Give both signs a common 1 mrad offset, as the pulse's breakpoints do
    assert injection_isf(3e-3 + 1e-3, -3e-3 + 1e-3, 5e-15) == pytest.approx(3e-3 / 5e-15, rel=1e-12)
    assert injection_isf(-3e-3 + 1e-3, 3e-3 + 1e-3, 5e-15) == pytest.approx(-3e-3 / 5e-15, rel=1e-12)
    assert injection_isf(2e-3, -2e-3, 1e-15) == pytest.approx(2 * injection_isf(2e-3, -2e-3, 2e-15), rel=1e-12)


def test_injection_isf_of_garbled_input_fails():
    for arguments in [(float("nan"), 0.0, 5e-15), (1e-3, -1e-3, 0.0), (1e-3, -1e-3, -5e-15)]:
        with pytest.raises(MeasureError):
            injection_isf(*arguments)


def test_periodic_resample_of_a_sine():
    coarse = 2.0 * np.sin(2 * np.pi * np.arange(16) / 16 + 0.3)
    fine = periodic_resample(coarse, 64)
    assert fine == pytest.approx(2.0 * np.sin(2 * np.pi * np.arange(64) / 64 + 0.3), abs=1e-9)
    shifted = periodic_resample(np.roll(coarse, 4), 64)
    assert shifted == pytest.approx(np.roll(fine, 16), abs=1e-9)


def test_mirrored_period_of_a_sine_and_its_double():
    phases = 2 * np.pi * np.arange(16) / 16 + 0.3
    assert mirrored_period(np.sin(phases[:8]), -1) == pytest.approx(np.sin(phases), abs=1e-12)
    assert mirrored_period(np.sin(2 * phases[:8]), 1) == pytest.approx(np.sin(2 * phases), abs=1e-12)
    assert not np.allclose(mirrored_period(np.sin(phases[:8]), 1), np.sin(phases))


def test_mirrored_period_of_garbled_input_fails():
    for half, sign in [([1.0] * 3, 1), ([1.0, 2.0, float("nan"), 1.0], -1), ([1.0] * 8, 0), ([[1.0] * 4] * 2, 1)]:
        with pytest.raises(MeasureError):
            mirrored_period(half, sign)


def test_mirror_error_against_the_rms():
    whole = 2.0 * np.sin(2 * np.pi * np.arange(16) / 16)
    assert mirror_error(1.0, 1.2, whole) == pytest.approx(100 * 0.2 / math.sqrt(2), rel=1e-9)
    assert mirror_error(1.2, 1.0, whole) == pytest.approx(mirror_error(1.0, 1.2, whole), rel=1e-12)
    for measured, whole_bad in [(float("nan"), whole), (1.0, np.zeros(16)), (1.0, whole[:4])]:
        with pytest.raises(MeasureError):
            mirror_error(measured, 1.0, whole_bad)


def test_periodic_resample_of_garbled_input_fails():
    for samples, count in [([1.0] * 4, 16), ([1.0] * 15 + [float("nan")], 64), ([1.0] * 16, 8)]:
        with pytest.raises(MeasureError):
            periodic_resample(samples, count)


def test_phase_noise_of_a_known_term():
    # 1e-22 A^2/Hz through 1e10 rad/C at 1 MHz gives 1e-2 / (8 pi^2 1e12)
    expected = 10 * math.log10(1e-2 / (8 * math.pi ** 2 * 1e12))
    assert phase_noise_dbc(1e6, [(1e-22, 1e10)]) == pytest.approx(expected, abs=1e-9)
    assert phase_noise_dbc(1e6, [(1e-22, 1e10), (1e-22, 1e10)]) == pytest.approx(expected + 10 * math.log10(2), abs=1e-9)
    assert phase_noise_dbc(2e6, [(1e-22, 1e10)]) == pytest.approx(expected - 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("time, value", [
    (TIME[:1], sine()[:1]),
    (TIME, sine()[:-1]),
    (TIME[::-1], sine()),
    (TIME, np.where(TIME > 5e-9, np.nan, sine())),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasureError):
        crossings(time, value)


def test_missing_oscillation_fails():
    with pytest.raises(MeasureError):
        frequency(TIME, 0 * TIME + 0.5, 1e-9)
    with pytest.raises(MeasureError):
        phase_shift(crossings(TIME, sine()), crossings(TIME, sine(delay=0.3 / F0)), 1 / F0, 5e-9)
    with pytest.raises(MeasureError):
        phase_noise_dbc(1e6, [(float("nan"), 1e10)])
    with pytest.raises(MeasureError):
        isf_figures([1.0, 2.0])


def test_device_noise_takes_transistors_and_resistors_of_the_circuit():
    # A MOSFET total has parts after a dot, a resistor total after an underscore
    print("measure: device noise vectors", flush=True)
    vectors = {
        "onoise_spectrum": 9.0, "inoise_spectrum": 1.0,
        "onoise.m.xcore.xmn1.msky130_fd_pr__nfet_01v8": 2.0,
        "onoise.m.xcore.xmn1.msky130_fd_pr__nfet_01v8.id": 1.9,
        "onoise.m.xcore.xmn1.msky130_fd_pr__nfet_01v8.1overf": 0.1,
        "onoise_r.xinductor.r1": 3.0, "onoise_r.xinductor.r1_thermal": 3.0, "onoise_r.xinductor.r1_1overf": 0.0,
        "onoise_rtune": 5.0, "onoise_rtune_thermal": 5.0,
        "onoise_r.xother.r2": 7.0, "onoise_r.xother.r2_thermal": 7.0,
    }
    found = device_noise(vectors, ("xcore", "xinductor"))
    assert found == {"m.xcore.xmn1.msky130_fd_pr__nfet_01v8": 2.0, "r.xinductor.r1": 3.0}


def test_device_noise_without_devices_fails():
    print("measure: noise vectors with no device", flush=True)
    with pytest.raises(MeasureError):
        device_noise({"onoise_spectrum": 1.0, "onoise_rtune": 1.0, "onoise_rtune_thermal": 1.0}, ("xcore",))
    with pytest.raises(MeasureError):
        device_noise({}, ("xcore",))


def test_run_ngspice_returns_the_log(tmp_path):
    log = run_ngspice(tmp_path, "divider", "Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n"
                      "echo \"result b $&v(b)\"\n.endc\n.end\n")
    assert "result b 0.75" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_run_ngspice_fails_on_an_error(tmp_path):
    with pytest.raises(MeasureError):
        run_ngspice(tmp_path, "broken", "Broken\nv1 a 0 1\nm1 a a 0 0 nokit_nfet w=1 l=1\n.control\nop\n.endc\n.end\n")
    assert (tmp_path / "broken.log").exists()


def test_spice_number_reads_as_ngspice_does():
    print("oscillator_measure: numbers as the netlist parser reads them", flush=True)
    assert spice_number("3.905194e-08") == 3905194 * 10.0 ** -14
    assert spice_number("-2.500000e-03") == -0.0025
    assert spice_number("40") == 40.0
    assert spice_number(".5") == 0.5
    # Read 3.900070e-08 one bit below the nearest double, as the parser does
    assert spice_number("3.900070e-08") == 3.9000699999999997e-08
    assert spice_number("3.900070e-08") != 3.900070e-08
    for text in ("", "e-9", "1e", "3.9e-08s", "4k7", "--1"):
        with pytest.raises(MeasureError):
            spice_number(text)


def snapshot(*blocks):
    return b"".join(struct.pack("<i", len(block)) + block for block in blocks)


def test_move_breakpoint_changes_only_the_pending_corner():
    print("oscillator_measure: a pending breakpoint moved in a planted snapshot", flush=True)
    table = struct.pack("<2d", 3.915194e-08, 1e-07)
    state = snapshot(b"c" * 24, struct.pack("<4d", 1.0, 3.915194e-08, 2.0, 3.0), table, b"t" * 8)
    moved = move_breakpoint(state, 3.915194e-08, 3.943068e-08)
    assert len(moved) == len(state)
    assert moved == snapshot(b"c" * 24, struct.pack("<4d", 1.0, 3.915194e-08, 2.0, 3.0), struct.pack("<2d", 3.943068e-08, 1e-07), b"t" * 8)
    assert move_breakpoint(moved, 3.943068e-08, 3.915194e-08) == state


def test_move_breakpoint_of_a_garbled_snapshot_fails():
    print("oscillator_measure: garbled snapshots", flush=True)
    table = struct.pack("<2d", 3.915194e-08, 1e-07)
    for state, old, new in [(snapshot(b"c" * 24, b"t" * 8), 3.915194e-08, 3.9e-08),
                            (snapshot(table, table), 3.915194e-08, 3.9e-08),
                            (snapshot(b"c" * 24, table)[:-3], 3.915194e-08, 3.9e-08),
                            (snapshot(b"c" * 24, table) + b"\x01", 3.915194e-08, 3.9e-08),
                            (snapshot(table), 3.915194e-08, 2e-07)]:
        with pytest.raises(MeasureError):
            move_breakpoint(state, old, new)


RC_LOWPASS = "v1 a 0 sin(0 1 100meg)\nr1 a b 1k\nc1 b 0 1p\n"


def test_resume_ngspice_continues_a_snapshot(tmp_path):
    print("oscillator_measure: an RC low-pass resumed from its snapshot", flush=True)
    run_ngspice(tmp_path, "settle", f"Settle\n{RC_LOWPASS}.control\nstop when time > 20n\ntran 0.1n 60n 0 0.1n\n"
                "snsave settle.snap\n.endc\n.end\n")
    log = resume_ngspice(tmp_path, "resumed", f"Resumed\n{RC_LOWPASS}.save b\n.end\n", "settle.snap",
                         ["resume", "wrdata resumed.dat v(b)"])
    assert (tmp_path / "resumed.log").read_text() == log
    data = np.loadtxt(tmp_path / "resumed.dat")
    assert data[0, 0] > 19.9e-9 and data[-1, 0] == pytest.approx(60e-9)

    # The last cycle swings by the low-pass gain 1 / sqrt(1 + (2 pi f R C)^2) at 100 MHz
    last = data[data[:, 0] > 50e-9, 1]
    assert np.max(last) == pytest.approx(1 / math.sqrt(1 + (2 * math.pi * 0.1) ** 2), abs=0.01)


def test_resume_ngspice_without_a_snapshot_fails(tmp_path):
    print("oscillator_measure: a resume from a missing snapshot", flush=True)
    with pytest.raises(MeasureError):
        resume_ngspice(tmp_path, "resumed", f"Resumed\n{RC_LOWPASS}.end\n", "missing.snap", ["resume", "wrdata resumed.dat v(b)"])
