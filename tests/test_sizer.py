"""Core sizer tests"""

import json
import math
import shutil
from pathlib import Path

import pytest

import fit_devices
import size_core
from gp import Infeasible

CASES = Path(__file__).resolve().parent / "cases"


def test_typical_sizes_hold_the_plan():
    print("sizer: sizing from the committed fit", flush=True)
    model = size_core.CoreModel(size_core.load_fit())
    point = model.size()
    assert 2.0 <= model.density("pfet").value(point) <= 4.0
    assert point["itail"] <= size_core.SPEC["tail_max_a"] * 1.0001
    assert model.gm("tt", "nfet").value(point) == pytest.approx(model.gm("tt", "pfet").value(point), rel=1e-3)


def test_rejects_low_density():
    # At 1 uA/um the pairs' own capacitance overfills the tank, even without equal gm
    print("sizer: 1 uA/um pairs must be infeasible", flush=True)
    spec = dict(size_core.SPEC, pmos_density_ua_um=(1.0, 1.0), nmos_density_ua_um=(1.0, 1.0), equal_gm=False)
    with pytest.raises(Infeasible):
        size_core.CoreModel(size_core.load_fit(), spec).size()

    # Control the case with densities inside the plan's windows, 4 uA/um pfet and 8 uA/um nfet
    print("sizer: the same case at 4 and 8 uA/um is feasible", flush=True)
    spec = dict(spec, pmos_density_ua_um=(4.0, 4.0), nmos_density_ua_um=(8.0, 8.0))
    size_core.CoreModel(size_core.load_fit(), spec).size()


@pytest.mark.xfail(strict=True, reason="listed miss: at the tail that the amplitude rows need, 3 uA/um pairs leave too little tank for the bank")
def test_three_microamp_pairs_are_feasible():
    print("sizer: 3 uA/um on both pairs", flush=True)
    spec = dict(size_core.SPEC, pmos_density_ua_um=(3.0, 3.0), nmos_density_ua_um=(3.0, 3.0), equal_gm=False)
    size_core.CoreModel(size_core.load_fit(), spec).size()


def test_rejects_excess_loop_gain():
    print("sizer: loop gain of 40 must be infeasible", flush=True)
    spec = dict(size_core.SPEC, loop_gain_tt=40.0)
    with pytest.raises(Infeasible):
        size_core.CoreModel(size_core.load_fit(), spec).size()


def test_missing_fit_fails(tmp_path):
    print("sizer: missing fit file", flush=True)
    with pytest.raises(size_core.FitError, match="missing"):
        size_core.load_fit(tmp_path / "absent.json")
    assert size_core.main(["size_core", str(tmp_path / "absent.json")]) == 1


def test_garbled_fit_fails():
    print("sizer: garbled fit files", flush=True)
    with pytest.raises(size_core.FitError, match="JSON"):
        size_core.load_fit(CASES / "fit_truncated.json")
    with pytest.raises(size_core.FitError, match="generated"):
        size_core.load_fit(CASES / "fit_no_header.json")
    with pytest.raises(size_core.FitError, match="lacks"):
        size_core.load_fit(CASES / "fit_no_pfet.json")


def test_ss_hot_amplitude_needs_the_larger_tail():
    # At code 31 the inductor's Q at ss_hot is near 5.6, which a 3.4 mA tail cannot drive to 0.75 V
    print("sizer: 3.4 mA tail must miss the ss_hot amplitude", flush=True)
    spec = dict(size_core.SPEC, tail_max_a=3.4e-3)
    with pytest.raises(Infeasible):
        size_core.CoreModel(size_core.load_fit(), spec).size()


def test_flicker_coefficient_known_answer():
    # 4e-21 A^2/Hz at 1 MHz and 2 mS on a 10 um by 0.15 um device is 1.5e-9 V^2 um^2
    print("sizer: flicker coefficient from a known density", flush=True)
    assert fit_devices.flicker_coefficient(4e-21, 2e-3) == pytest.approx(1.5e-9, rel=1e-9)


def test_gamma_dc_returns_the_bench_figure():
    print("sizer: the flicker term at the bench's point gives the bench's figure", flush=True)
    model = size_core.CoreModel(size_core.load_fit())
    bench = size_core.BENCH_NFET
    point = {"itail": 2 * bench["current_a"], "wn": bench["w_um"], "ln": bench["l_um"]}
    charge = size_core.BENCH_TANK_F * size_core.BENCH_AMPLITUDE_V
    noise = model.gamma_dc ** 2 * model.pair_flicker().value(point) / (
        8 * math.pi ** 2 * size_core.F_OFFSET ** 2 * charge ** 2)
    assert 10 * math.log10(noise) == pytest.approx(size_core.BENCH_NFET_FLICKER_DBC, abs=0.01)


def test_flicker_term_counts():
    print("sizer: the flicker term raises the estimate and never shortens the nfet channel", flush=True)
    model = size_core.CoreModel(size_core.load_fit())
    counted = model.size()
    model.gamma_dc = 0.0
    white = model.size()
    assert counted["pn_dbc"] > white["pn_dbc"] + 0.1
    assert counted["ln"] >= white["ln"] * 0.999


def test_fit_without_flicker_fails(tmp_path):
    print("sizer: a fit with no flicker coefficient", flush=True)
    fit = json.loads(size_core.FIT.read_text())
    del fit["corners"]["ss_hot"]["nfet"]["flicker_v2_um2"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit))
    with pytest.raises(size_core.FitError, match="lacks"):
        size_core.load_fit(path)


def test_committed_sizes_match_the_solver():
    print("sizer: sizes.json against a fresh solve", flush=True)
    committed = json.loads(size_core.SIZES.read_text())
    model = size_core.CoreModel(size_core.load_fit())
    point = model.size()
    for key, variable in (("wn_um", "wn"), ("wp_um", "wp"), ("itail_a", "itail"),
                          ("bank_unit_f", "cu"), ("varactor_cmax_f", "cv"), ("ctank_f", "ctank"),
                          ("ln_um", "ln")):
        assert committed[key] == pytest.approx(point[variable], rel=1e-3), key
