from pathlib import Path

import pytest

from octave.fingers import merge

CASES = Path(__file__).parent / "cases"


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("Xf"):
            words = line.split()
            found[(words[1], words[2], words[3])] = dict(item.split("=") for item in words[6:])
    return found


def test_fingers_merge_with_areas_on_their_own_side():
    lines, fingers, count, _ = merge((CASES / "fingers.spice").read_text().splitlines(True))
    assert (fingers, count) == (4, 2)
    merged = devices(lines)
    three = merged[("a", "b", "mid")]
    assert three["w"] == "1.5u" and three["ng"] == "3" and three["l"] == "0.13u"
    assert float(three["ad"].rstrip("p")) == pytest.approx(0.18)
    assert float(three["as"].rstrip("p")) == pytest.approx(0.42)
    assert float(three["pd"].rstrip("u")) == pytest.approx(2.5)
    assert float(three["ps"].rstrip("u")) == pytest.approx(2.9)
    lone = merged[("mid", "vbn", "vss")]
    assert lone["w"] == "1u" and lone["ng"] == "1" and lone["pre_layout"] == "0"


def test_shorted_dummies_are_dropped():
    lines, _, count, shorted = merge((CASES / "fingers.spice").read_text().splitlines(True))
    assert (count, shorted) == (2, 1)
    assert not any(line.startswith("Xf") and "vss vss vss vss" in line for line in lines)


def test_capacitors_follow_the_wiring_corner_and_ends_pass_through():
    lines, _, _, _ = merge((CASES / "fingers.spice").read_text().splitlines(True))
    assert "C0 a vss 1.5f scale={cap_cpara}" in lines and "C1 a mid 0.25f scale={cap_cpara}" in lines
    assert lines[-1] == ".ends"


def test_garbled_capacitor_fails():
    text = (CASES / "fingers.spice").read_text().replace("C1 a mid 0.25f", "C1 a mid 0.25f tc1=1e-3")
    with pytest.raises(ValueError):
        merge(text.splitlines(True))


def test_fingers_of_other_widths_stay_apart():
    text = (CASES / "fingers.spice").read_text().replace("ps=0.5u w=0.5u", "ps=0.5u w=0.6u")
    _, fingers, count, _ = merge(text.splitlines(True))
    assert (fingers, count) == (4, 3)


def test_garbled_device_fails():
    text = (CASES / "fingers.spice").read_text().replace("w=1u l=0.5u", "w=1u l=half")
    with pytest.raises(ValueError):
        merge(text.splitlines(True))


def test_device_with_multiplier_fails():
    text = (CASES / "fingers.spice").read_text().replace("w=1u l=0.5u", "w=1u l=0.5u m=2")
    with pytest.raises(ValueError):
        merge(text.splitlines(True))


def test_cut_device_line_fails():
    text = (CASES / "fingers.spice").read_text().replace("X3 mid vbn vss vss sg13_lv_nmos", "X3 mid vbn sg13_lv_nmos")
    with pytest.raises(ValueError):
        merge(text.splitlines(True))
