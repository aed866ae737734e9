"""Core sizer tests"""

import json
import shutil
from pathlib import Path

import pytest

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


def test_committed_sizes_match_the_solver():
    print("sizer: sizes.json against a fresh solve", flush=True)
    committed = json.loads(size_core.SIZES.read_text())
    model = size_core.CoreModel(size_core.load_fit())
    point = model.size()
    for key, variable in (("wn_um", "wn"), ("wp_um", "wp"), ("itail_a", "itail"),
                          ("bank_unit_f", "cu"), ("varactor_cmax_f", "cv"), ("ctank_f", "ctank")):
        assert committed[key] == pytest.approx(point[variable], rel=1e-3), key
