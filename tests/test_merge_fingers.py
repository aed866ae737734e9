"""Finger merge tests"""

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

    # Sum width and fingers, and put each area on the net that it touches
    # Take the schematic's names where one device matches
    assert "X0" not in found and "X2" not in found
    merged = parameters(found["xmain"])
    assert found["xmain"][1:5] == ["d", "g", "s", "b"]
    assert merged["w"] == pytest.approx(10)
    assert merged["nf"] == 2
    assert (merged["ad"], merged["as"]) == (pytest.approx(31), pytest.approx(13))
    assert (merged["pd"], merged["ps"]) == (pytest.approx(42), pytest.approx(24))

    # Keep a varactor's drain and source areas apart on its one net
    varactor = parameters(found["X6"])
    assert (varactor["w"], varactor["ad"], varactor["as"], varactor["pd"]) == (10, 2, 6, 4)
    assert found["X6"][1:4] == ["d", "g", "d"]

    # Keep another length apart, drop shorted dummies, keep wiring and live MIMs
    assert parameters(found["xother"])["w"] == pytest.approx(5)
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
