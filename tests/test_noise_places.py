"""Noise place and referral tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import phase_noise  # noqa: E402
from oscillator_measure import MeasureError, flatten, noise_owners, referred_densities, spice_lines, subcircuits  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FOUR_KT = 4 * 1.380649e-23 * 300.15
TAIL = ["xcore.xcfilter", "xcore.xmpass", "xcore.xmref", "xcore.xmsettle", "xcore.xmtail", "xcore.xrfilter"]


def test_referral_of_two_resistors_across_a_tank():
    # 1 kOhm and 4 kOhm across a tank of 250 Ohm: each output noise is its current noise times 250
    print("noise: referral through a known transfer", flush=True)
    outputs = {"r.xtank.r1": np.sqrt(FOUR_KT / 1e3) * 250, "r.xtank.r2": np.sqrt(FOUR_KT / 4e3) * 250}
    total = np.sqrt(sum(value ** 2 for value in outputs.values()))
    vectors = {"onoise_spectrum": total, "inoise_spectrum": total / 250}
    for name, value in outputs.items():
        vectors[f"onoise_{name}"] = value
        vectors[f"onoise_{name}_thermal"] = value
    found = referred_densities(vectors, ("xtank",))
    assert found["r.xtank.r1"] == pytest.approx(FOUR_KT / 1e3, rel=1e-9)
    assert found["r.xtank.r2"] == pytest.approx(FOUR_KT / 4e3, rel=1e-9)


def test_referral_of_a_noise_run_in_ngspice(tmp_path):
    # Each resistor's noise current sits across the test source, so the referral gives 4kT/R at any frequency
    print("noise: referral of an ngspice .noise run", flush=True)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "tank.sp"
    deck.write_text("Referral case\n.subckt tank a\nr1 a 0 1k\nr2 a 0 4k\nl1 a 0 3n\nc1 a 0 2.6p\n.ends tank\n"
                    "xtank a tank\nitest a 0 dc 0 ac 1\n.control\nset filetype=ascii\n"
                    "noise v(a) itest lin 2 1.8e9 1.801e9 1\nsetplot noise1\nwrite tank.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    found = referred_densities(phase_noise.read_raw(tmp_path / "tank.raw"), ("xtank",))
    assert found["r.xtank.r1"] == pytest.approx(FOUR_KT / 1e3, rel=0.01)
    assert found["r.xtank.r2"] == pytest.approx(FOUR_KT / 4e3, rel=0.01)


def test_referral_without_a_spectrum_fails():
    for vectors in [{"onoise_r.xtank.r1": 1.0, "onoise_r.xtank.r1_thermal": 1.0},
                    {"onoise_spectrum": 1.0, "inoise_spectrum": 0.0, "onoise_r.xtank.r1": 1.0, "onoise_r.xtank.r1_thermal": 1.0}]:
        with pytest.raises(MeasureError):
            referred_densities(vectors, ("xtank",))


@pytest.mark.parametrize("case", ["noise_places_core.spice", "noise_places_flat.spice"])
def test_places_by_connectivity(case):
    # The flat case names its devices X0 and up, so only the connections can place them
    print(f"noise: places of {case}", flush=True)
    core = phase_noise.Core((CASES / case).read_text())
    assert core.tail == "xcore.tail"
    assert core.count("tail") == {"mos": 4, "resistor": 1, "capacitor": 1}
    assert core.count("tank")["mos"] == 13
    assert core.places["xinductor.r1"] == "tank"
    assert core.places["xbuffer.xpark_n"] == "tank"
    if case == "noise_places_core.spice":
        assert sorted(device for device, place in core.places.items() if place == "tail") == TAIL
        assert core.places["xcore.xbd0.xmp1"] == "tank"
        assert core.places["xcore.xrgp"] == "tank"


def test_open_loop_copy_holds_every_pair_gate():
    print("noise: open-loop copy of the core", flush=True)
    core = phase_noise.Core((CASES / "noise_places_flat.spice").read_text())
    opened = subcircuits(core.probes())["honlo_core_open"]
    assert opened[0][-3:] == ["tail", "held_outp", "held_outn"]
    gates = {line.split()[0]: line.split()[2] for line in opened[1]}
    assert [gates[name] for name in ("x0", "x1", "x2", "x3")] == ["held_outn", "held_outp", "held_outn", "held_outp"]
    assert gates["x12"] == "gatep"


def test_unplaced_noisy_device_fails():
    print("noise: a resistor that reaches neither place", flush=True)
    with pytest.raises(MeasureError, match="xcore.xrspare"):
        phase_noise.Core((CASES / "noise_places_stray.spice").read_text())


def test_noise_of_an_unknown_device_fails():
    places = {"xcore.xmn1": "tank", "xcore.xrfilter": "tail"}
    owners = noise_owners({"m.xcore.xmn1.msky130_fd_pr__nfet_01v8": 1.0, "r.xcore.xrfilter.x0.rbody": 1.0}, places)
    assert owners == {"m.xcore.xmn1.msky130_fd_pr__nfet_01v8": "xcore.xmn1", "r.xcore.xrfilter.x0.rbody": "xcore.xrfilter"}
    with pytest.raises(MeasureError):
        noise_owners({"m.xcore.xmn10.msky130_fd_pr__nfet_01v8": 1.0}, places)


def test_flatten_keeps_node_zero_and_checks_ports():
    definitions = subcircuits(".subckt block a b\nr1 a 0 1k\nxr b a 0 sky130_fd_pr__res_high_po_0p35 l=2\n.ends block\n")
    leaves = flatten(["xone n1 n2 block"], definitions)
    assert leaves == [("xone.r1", "resistor", "r", ["n1", "0"]),
                      ("xone.xr", "resistor", "sky130_fd_pr__res_high_po_0p35", ["n2", "n1", "0"])]
    with pytest.raises(MeasureError):
        flatten(["xone n1 block"], definitions)
    with pytest.raises(MeasureError):
        flatten(["xone n1 n2 nokit_device"], definitions)
    with pytest.raises(MeasureError):
        flatten(["bsource n1 0 v=1"], definitions)


def test_continuation_and_comments_are_read():
    assert spice_lines("* title\nXA a b\n+ c model $ note\n; gone\n") == ["xa a b c model"]
    with pytest.raises(MeasureError):
        spice_lines("+ c model\n")
