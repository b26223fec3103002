import math

import numpy as np
import pytest

from octave import measure
from synthetic import CASES, load, rejection_reference, render, sums_reference

EXACT_DEG = 1e-6
EXACT_DB = 1e-6


def run(case, tmp_path, name="lo.txt"):
    path = tmp_path / name
    path.write_text(render(case))
    return measure.measure(measure.read_columns(path), case["fin"], case["vdd"])


def variants(name):
    case = load(name)
    for start in case.get("starts_deg", [case["start_deg"]]):
        yield case | {"start_deg": start}


def check_expected(case, figures):
    expect = case.get("expect", {})
    for key in ("phase_error_deg", "phase_rms_deg", "supply_ma", "power_mw"):
        if key in expect:
            assert figures[key] == pytest.approx(expect[key], abs=1e-3), key
    if "phi_deg" in expect:
        assert figures["phi_deg"] == pytest.approx(expect["phi_deg"], abs=1e-6)
    if "duty_pct" in expect:
        assert figures["duty_pct"] == pytest.approx(expect["duty_pct"], abs=1e-6)
    if "outputs_ok" in expect:
        assert figures["outputs_ok"] == expect["outputs_ok"]
    if "outputs_ok_at_most" in expect:
        assert figures["outputs_ok"] <= expect["outputs_ok_at_most"]
    if "phase_error_deg_at_least" in expect:
        assert figures["phase_error_deg"] >= expect["phase_error_deg_at_least"]
    for key in ("hr3_db", "hr5_db"):
        if key in expect:
            assert figures[key] == pytest.approx(expect[key], abs=expect["approximate_db"]), key


# PHASE

@pytest.mark.parametrize("name", [
    "ideal", "straddle", "straddle_lo3", "late_lo3_470", "alternating",
    "worst_positive_first", "worst_positive_last", "worst_negative_first",
    "duty", "swapped", "leading", "low_swing", "supply", "triplet",
])
def test_known_answer(name, tmp_path):
    for case in variants(name):
        check_expected(case, run(case, tmp_path))


def test_late_output_reads_positive(tmp_path):
    figures = run(load("late_lo3_470"), tmp_path)
    assert figures["phi_deg"][3] > 0
    assert max(figures["phi_deg"]) == pytest.approx(figures["phase_error_deg"], abs=EXACT_DEG)


def test_worst_sign_is_kept_out_of_the_maximum(tmp_path):
    negative = run(load("worst_negative_first"), tmp_path)
    assert negative["phi_deg"][1] == pytest.approx(-2.875, abs=EXACT_DEG)
    assert negative["phase_error_deg"] == pytest.approx(2.875, abs=EXACT_DEG)


def test_mismatch_estimate_is_unbiased(tmp_path):
    case = load("mismatch")
    generator = np.random.default_rng(case["seed"])
    readings = []
    for _ in range(case["samples"]):
        errors = list(generator.normal(0.0, case["sigma_deg"], 8))
        readings.append(run(case | {"error_deg": errors}, tmp_path)["phase_rms_deg"])
    assert np.mean(readings) == pytest.approx(case["expect"]["phase_rms_deg"], abs=case["expect"]["tolerance"])


# HARMONICS

@pytest.mark.parametrize("name", ["ideal", "triplet", "single", "split_pair", "duty", "harmonic_worst_early", "harmonic_worst_late"])
def test_harmonics_match_closed_form(name, tmp_path):
    case = load(name)
    figures = run(case, tmp_path)
    for harmonic, key in ((3, "hr3_db"), (5, "hr5_db")):
        expected = rejection_reference(case, harmonic)
        assert figures[key] == pytest.approx(min(expected, 300.0), abs=1e-3 if expected < 200 else 20.0), key


def test_third_and_fifth_are_not_swapped(tmp_path):
    case = load("split_pair")
    figures = run(case, tmp_path)
    assert abs(rejection_reference(case, 3) - rejection_reference(case, 5)) > 1.0
    assert figures["hr3_db"] == pytest.approx(rejection_reference(case, 3), abs=EXACT_DB)
    assert figures["hr5_db"] == pytest.approx(rejection_reference(case, 5), abs=EXACT_DB)


def test_worst_sum_is_picked_in_either_order(tmp_path):
    early = run(load("harmonic_worst_early"), tmp_path)
    late = run(load("harmonic_worst_late"), tmp_path)
    assert early["hr3_db"] == pytest.approx(late["hr3_db"], abs=1e-3)
    assert early["hr5_db"] == pytest.approx(late["hr5_db"], abs=1e-3)
    case = load("harmonic_worst_early")
    each = [20 * math.log10(abs(a) / abs(b)) for a, b in zip(sums_reference(case, 1), sums_reference(case, 3))]
    assert max(each) - min(each) > 3.0
    assert early["hr3_db"] == pytest.approx(min(each), abs=EXACT_DB)


def test_ideal_set_has_no_third_or_fifth(tmp_path):
    figures = run(load("ideal"), tmp_path)
    assert figures["hr3_db"] > 100 and figures["hr5_db"] > 100


# GARBLED INPUT

@pytest.mark.parametrize("name, words", [("stuck", "lo5 has no rising edge"), ("short", "fewer than 4")])
def test_bad_waveform_fails(name, words, tmp_path):
    with pytest.raises(measure.MeasureError, match=words):
        run(load(name), tmp_path)


@pytest.mark.parametrize("name, words", [
    ("missing_column.txt", "no column lo7"),
    ("non_number.txt", "not finite"),
    ("garbled.txt", "non-number"),
])
def test_bad_file_fails(name, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_columns(CASES / name)


def test_command_fails_without_frequency(tmp_path, monkeypatch, capsys):
    (tmp_path / "lo.txt").write_text(render(load("ideal")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_FIN", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main([]) == 1
    assert "fin" in capsys.readouterr().err


def test_command_prints_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "lo.txt").write_text(render(load("late_lo3_470")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FIN", "470e6")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main([]) == 0
    lines = capsys.readouterr().out.split("\n")
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    for name in ("phase_error_deg", "phase_rms_deg", "hr3_db", "hr5_db", "power_mw", "outputs_ok"):
        assert names.count(name) == 1
    assert names.count("duty_pct") == 8
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    assert math.isclose(values["phase_error_deg"], 1.75, abs_tol=1e-3)


# MIDDLE-STAGE SWING

def with_nodes(case, tmp_path, scale, drop=None):
    """The case's wrdata text with eight middle-stage nodes, node k a copy of lo k scaled by scale[k]."""
    lines = render(case).strip().split("\n")
    rows = [line.split() for line in lines[1:]]
    names = [f"v(xdut.xcascade.s4_{k})" for k in range(8) if k != drop]
    header = lines[0] + " " + " ".join(names)
    body = []
    for row in rows:
        outputs = [float(value) for value in row[1:9]]
        extra = [f"{outputs[k] * scale[k]: .16e}" for k in range(8) if k != drop]
        body.append(" ".join(row + extra))
    path = tmp_path / "lo.txt"
    path.write_text("\n".join([header, *body]) + "\n")
    return measure.measure(measure.read_columns(path), case["fin"], case["vdd"])


@pytest.mark.parametrize("low", [2, 6])
def test_node_swing_is_the_smallest(low, tmp_path):
    scale = [1.0] * 8
    scale[low] = 0.85
    figures = with_nodes(load("ideal"), tmp_path, scale)
    assert figures["node_swing_pct"] == pytest.approx(85.0, abs=1e-6)


def test_node_swing_absent_without_nodes(tmp_path):
    assert "node_swing_pct" not in run(load("ideal"), tmp_path)


def test_a_missing_node_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="7 of the eight"):
        with_nodes(load("ideal"), tmp_path, [1.0] * 8, drop=3)
