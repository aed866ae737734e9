"""Finger merge tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(path):
    lines = [line.split() for line in path.read_text().splitlines() if line[:1] and line[:1] in "XxC"]
    return {words[0]: words for words in lines}


def parameters(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}


def test_flipped_fingers_merge_with_their_areas(tmp_path):
    print("merge_fingers: two fingers in opposite orientations", flush=True)
    target = tmp_path / "merged.spice"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt two_fingers d g s b\nxmain d g s b sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2\n"
                         "xother s g d b sky130_fd_pr__nfet_01v8 w=5 l=0.3\n.ends two_fingers\n")
    assert merge_fingers.main(["merge_fingers", str(CASES / "extracted_fingers.spice"), str(target), str(schematic)]) == 0
    found = devices(target)

    # Count the copies, and share each area among them on the net that it touches
    # Take the schematic's names where one device matches
    assert "X0" not in found and "X2" not in found
    merged = parameters(found["xmain"])
    assert found["xmain"][1:5] == ["d", "g", "s", "b"]
    assert merged["w"] == pytest.approx(5)
    assert (merged["m"], merged["mult"]) == (2, 2)
    assert "nf" not in merged
    assert (merged["ad"], merged["as"]) == (pytest.approx(15.5), pytest.approx(6.5))
    assert (merged["pd"], merged["ps"]) == (pytest.approx(21), pytest.approx(12))

    # Keep a varactor's drain and source areas apart on its one net
    varactor = parameters(found["X6"])
    assert (varactor["w"], varactor["m"], varactor["ad"], varactor["as"], varactor["pd"]) == (5, 2, 1, 3, 2)
    assert found["X6"][1:4] == ["d", "g", "d"]

    # Keep another length apart, drop shorted dummies, keep wiring and live MIMs
    assert parameters(found["xother"])["w"] == pytest.approx(5)
    assert "m" not in parameters(found["xother"])
    assert found["xother"][1:4] == ["s", "g", "d"]
    assert (parameters(found["xother"])["ad"], parameters(found["xother"])["as"]) == (3, 1)
    assert "X1" not in found and "X3" not in found and "X5" not in found
    assert "X4" in found and found["Cw0"][3] == "1.5e-15"


def test_magic_suffixes_are_read():
    print("merge_fingers: Magic's k suffix", flush=True)
    assert merge_fingers.number("4.24872k", "line") == pytest.approx(4248.72)


def test_garbled_netlists_fail(tmp_path):
    print("merge_fingers: garbled and missing netlists", flush=True)
    text = (CASES / "extracted_fingers.spice").read_text()
    cases = {
        "no_ends": text.replace(".ends two_fingers", ""),
        "bad_parameter": text.replace("w=5 l=0.3", "w= l=0.3"),
        "bad_number": text.replace("ad=10", "ad=ten"),
        "unknown_element": text.replace("Cw0", "Lw0"),
    }
    for name, body in cases.items():
        source = tmp_path / f"{name}.spice"
        source.write_text(body)
        assert merge_fingers.main(["merge_fingers", str(source), str(tmp_path / "out.spice")]) == 1, name
    assert merge_fingers.main(["merge_fingers", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main(["merge_fingers", str(CASES / "extracted_fingers.spice"), str(tmp_path / "out.spice"),
                               str(tmp_path / "absent_schematic.spice")]) == 1


def test_unequal_fingers_fail(tmp_path):
    print("merge_fingers: a group of fingers of two widths", flush=True)
    source = tmp_path / "unequal.spice"
    source.write_text((CASES / "varactor_fingers.spice").read_text().replace("ps=0 w=25 l=0.5\nX3", "ps=0 w=20 l=0.5\nX3"))
    assert merge_fingers.main(["merge_fingers", str(source), str(tmp_path / "out.spice"),
                               str(CASES / "varactor_fingers.spice")]) == 1


def accumulation_capacitance(netlist, folder):
    """Capacitance in pF of a varactor netlist at 1.8 GHz with its gate 0.4 V above its body, at tt."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

    # Read the kit with ngbehavior hsa as the sign-off's runs do, without which a device of
    # 1025 um written with nf finds no model bin
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck = folder / f"{netlist.stem}_cv.sp"
    deck.write_text(
        "Varactor capacitance in accumulation\n"
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
        f".include {models}/continuous/parameters_fet_tt.spice\n"
        f".include {models}/continuous/parameters_res_nom.spice\n"
        f".include {models}/continuous/parameters_cap_nom.spice\n"
        f".include {models}/continuous/models_global.spice\n"
        f".include {models}/continuous/models_fet.spice\n"
        f".include {models}/corners/tt.spice\n"
        f".include {netlist}\n"
        "vtune tune 0 0\n"
        "vgate gate 0 dc 0.4 ac 1\n"
        "xdut tune gate varactor_fingers\n"
        ".control\n"
        "set num_threads=1\n"
        "ac lin 1 1.8e9 1.8e9\n"
        "let capacitance = imag(-i(vgate))/(2*pi*1.8e9)*1e12\n"
        "print capacitance\n"
        ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    match = re.search(r"^capacitance\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert match, f"no capacitance from ngspice:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    return float(match.group(1))


def test_varactor_group_keeps_its_accumulation_capacitance(tmp_path):
    print("merge_fingers: 41 varactor fingers in accumulation, merged against unmerged, in ngspice", flush=True)

    # Repeat the case's first finger 41 times, as in one varactor of the core
    lines = (CASES / "varactor_fingers.spice").read_text().splitlines()
    finger = next(line for line in lines if line.startswith("X0 "))
    body = [line for line in lines if not line.startswith("X")]
    source = tmp_path / "varactor_fingers.spice"
    source.write_text("\n".join(body[:2] + [finger.replace("X0", f"X{index}", 1) for index in range(41)] + body[2:]) + "\n")
    target = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers", str(source), str(target), str(source)]) == 0
    unmerged = accumulation_capacitance(source, tmp_path)
    merged = accumulation_capacitance(target, tmp_path)
    print(f"merge_fingers: {unmerged:.4f} pF unmerged, {merged:.4f} pF merged", flush=True)

    # Each 25 um by 0.5 um finger holds about 89 fF in accumulation at tt
    assert 3.0 < unmerged < 4.3
    assert merged == pytest.approx(unmerged, rel=1e-3)
