import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from octave import fit

CASES = Path(__file__).parent / "cases"

VDD = 1.2
KNOWN = {"gm": 8e-4, "vtrip": 0.58, "iup": 120e-6, "idn": 150e-6, "ishoot": 20e-6, "lambda_up": 0.15,
         "lambda_dn": 0.1, "lambda_trip": 0.5, "vknee_up": 0.2, "vknee_dn": 0.15}


def model_pull_up(vin, vout, p):
    """Net current into the output of octave_inv, written from its equations."""
    overdrive = vin - p["vtrip"]
    drive = np.where(overdrive > 0, p["idn"] * np.tanh(p["gm"] * overdrive / p["idn"]),
                     p["iup"] * np.tanh(p["gm"] * overdrive / p["iup"]))
    shoot = p["ishoot"] * (1 - np.tanh(p["gm"] * overdrive / (2 * p["ishoot"])) ** 2)
    up_headroom, down_headroom = VDD - vout, vout
    slope_up, slope_down = np.clip(up_headroom, 0, VDD) - VDD / 2, np.clip(down_headroom, 0, VDD) - VDD / 2
    up = (np.maximum(-drive, 0) * (1 + p["lambda_up"] * slope_up) + shoot * (1 + p["lambda_trip"] * slope_up)) \
        * np.tanh(up_headroom / p["vknee_up"])
    down = (np.maximum(drive, 0) * (1 + p["lambda_dn"] * slope_down) + shoot * (1 + p["lambda_trip"] * slope_down)) \
        * np.tanh(down_headroom / p["vknee_dn"])
    return up - down, up


def grid(params):
    vin = np.linspace(0, VDD, fit.DC_STEPS_IN + 1)
    vout = np.linspace(0, VDD, fit.DC_STEPS_OUT + 1)
    pull_up, supply = model_pull_up(vin[None, :], vout[:, None], params)
    return vin, vout, pull_up, supply


# DC FIT

def test_known_tanh_comes_back():
    result = fit.fit_dc(*grid(KNOWN), VDD)
    for name in ("gm", "vtrip", "iup", "idn", "vknee_up", "vknee_dn"):
        assert result[name] == pytest.approx(KNOWN[name], rel=0.01), name
    assert result["ishoot"] == pytest.approx(KNOWN["ishoot"], rel=0.05)
    assert result["lambda_up"] == pytest.approx(KNOWN["lambda_up"], abs=0.02)
    assert result["lambda_trip"] == pytest.approx(KNOWN["lambda_trip"], rel=0.1)


def test_doubled_gm_shows():
    doubled = dict(KNOWN, gm=2 * KNOWN["gm"])
    assert fit.fit_dc(*grid(doubled), VDD)["gm"] == pytest.approx(2 * KNOWN["gm"], rel=0.01)


def test_unequal_limits_keep_their_sides():
    swapped = dict(KNOWN, iup=KNOWN["idn"], idn=KNOWN["iup"])
    result = fit.fit_dc(*grid(swapped), VDD)
    assert result["iup"] == pytest.approx(KNOWN["idn"], rel=0.01)
    assert result["idn"] == pytest.approx(KNOWN["iup"], rel=0.01)


def test_swapped_sign_fails():
    vin, vout, pull_up, supply = grid(KNOWN)
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.fit_dc(vin, vout, -pull_up, supply, VDD)


def test_curve_without_trip_fails():
    vin, vout, pull_up, supply = grid(KNOWN)
    with pytest.raises(fit.FitError):
        fit.fit_dc(vin, vout, np.abs(pull_up) + 1e-6, supply, VDD)


def test_per_unit_divides_by_the_unit_current():
    params = dict(KNOWN, cin=1e-15, cout=2e-15, cmiller=3e-15)
    scaled = fit.per_unit(params, 40e-6)
    assert scaled["ratio_up"] == pytest.approx(3.0)
    assert scaled["ratio_dn"] == pytest.approx(3.75)
    assert scaled["gm_unit"] == pytest.approx(20.0)
    assert scaled["cout"] == 2e-15


# CAPACITANCES

def test_capacitances_from_ramps():
    cin, cout, cmiller = 3e-15, 2e-15, 1e-15
    legs, _ = fit.ramp_schedule(VDD)
    time = np.linspace(0, legs[-1][1] + fit.HOLD, 4001)
    into_in = np.zeros_like(time)
    into_out = np.full_like(time, 50e-6)  # a static part that must be taken off
    for start, stop, pin, begin, finish, _held in legs:
        on = (time >= start) & (time <= stop)
        rate = (finish - begin) / fit.RAMP
        if pin == "in":
            into_in[on] = (cin + cmiller) * rate
            into_out[on] += -cmiller * rate
        else:
            into_out[on] += (cout + cmiller) * rate
            into_in[on] = -cmiller * rate
    result = fit.fit_capacitances(time, into_in, into_out, lambda level_in, level_out: 50e-6, VDD)
    assert result["cin"] == pytest.approx(cin, rel=0.01)
    assert result["cout"] == pytest.approx(cout, rel=0.01)
    assert result["cmiller"] == pytest.approx(cmiller, rel=0.01)


# FILES

def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "cells_dc.txt"
    path.write_text(" v-sweep i(vmo_invl)\n 0.0 1e-6\n 0.1 nonsense\n")
    with pytest.raises(fit.FitError, match="non-number"):
        fit.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "cells_dc.txt"
    path.write_text(" v-sweep i(vmo_invl)\n 0.0 1e-6\n 0.1\n")
    with pytest.raises(fit.FitError, match="fields"):
        fit.read_table(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_table(tmp_path / "absent.txt")


def test_wrong_row_count_fails(tmp_path):
    path = tmp_path / "cells_dc.txt"
    path.write_text(" v-sweep i(vmo_invl)\n 0.0 1e-6\n 0.1 2e-6\n")
    with pytest.raises(fit.FitError, match="rows"):
        fit.read_table(path, count=3)


# NETLIST

def test_inverters_are_read_from_the_circuits():
    subckts = {}
    for name in ("octave_drv", "octave_rxamp", "octave_seed"):
        subckts.update(fit.read_subckts(fit.ROOT / "circuits" / f"{name}.sp"))
    counts = {"drv1": 6, "drv2": 4, "drv3": 8, "seed1": 2, "rx_first": 2, "rx_latch": 2, "rx_out": 2}
    for key, count in counts.items():
        assert len(fit.inverter_devices(subckts, fit.CELLS[key])) == count, key


def test_cell_without_pair_fails():
    subckts = {"octave_seed": ["xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u"]}
    with pytest.raises(fit.FitError, match="no nmos and pmos pair"):
        fit.inverter_devices(subckts, fit.CELLS["seed1"])


# MISMATCH

def sample(value, rail=100e-6, held=True):
    return {"rails_held": held,
            "cells": {"invl": {"module": "octave_invlim", "params": {"ratio_up": value}},
                      "seed1": {"module": "octave_inv", "params": {"iup": 300e-6, "idn": 200e-6, "gm": value},
                                "rail_current": {"up": rail, "down": 2 * rail}}},
            "bias": {"params": {"c_sc": 54e-15}}, "passives": {"rx_feedback_r": 2e5}}


def test_sigma_of_samples(tmp_path):
    paths = []
    for index, (value, rail) in enumerate(((3.0, 90e-6), (4.0, 100e-6), (5.0, 110e-6))):
        path = tmp_path / f"{index}" / "params.json"
        path.parent.mkdir()
        path.write_text(json.dumps(sample(value, rail)))
        paths.append(path)
    result = fit.sigma_of(fit.sample_files([tmp_path]))
    assert result["cells"]["invl"]["ratio_up"]["mean"] == pytest.approx(4.0)
    assert result["cells"]["invl"]["ratio_up"]["sigma"] == pytest.approx(1.0)
    assert result["bias"]["c_sc"]["sigma"] == 0

    # plain limits take the rail current's relative spread, 10 percent here, not their own
    assert result["cells"]["seed1"]["iup"]["sigma"] == pytest.approx(30e-6)
    assert result["cells"]["seed1"]["idn"]["sigma"] == pytest.approx(20e-6)
    assert result["cells"]["seed1"]["gm"]["sigma"] == pytest.approx(1.0)


def test_sigma_of_own_rails_fails(tmp_path):
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    first.write_text(json.dumps(sample(3.0)))
    second.write_text(json.dumps(sample(4.0, held=False)))
    with pytest.raises(fit.FitError, match="own bias rails"):
        fit.sigma_of([first, second])


def test_sigma_of_garbled_sample_fails(tmp_path):
    good, bad = tmp_path / "good.json", tmp_path / "bad.json"
    good.write_text(json.dumps(sample(3.0)))
    bad.write_text("{\"cells\": ")
    with pytest.raises(fit.FitError, match="not JSON"):
        fit.sigma_of([good, bad])


def test_sigma_of_incomplete_sample_fails(tmp_path):
    good, bad = tmp_path / "good.json", tmp_path / "bad.json"
    good.write_text(json.dumps(sample(3.0)))
    bad.write_text(json.dumps({"cells": {}, "bias": {"params": {}}, "passives": {}}))
    with pytest.raises(fit.FitError):
        fit.sigma_of([good, bad])


# VERILOG-A

def test_models_compile(tmp_path):
    compiled = fit.compile_models(tmp_path)
    assert set(compiled) == {"octave_inv", "octave_bias"}
    for path in compiled.values():
        assert (tmp_path / path).stat().st_size > 0


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("openvaf") is None
    with pytest.raises(fit.FitError, match="openvaf is not installed"):
        fit.compile_models(tmp_path / "osdi")


def test_models_use_no_events():
    for source in fit.MODEL_SOURCES.glob("*.va"):
        text = source.read_text()
        for word in ("cross", "timer", "transition", "idtmod", "absdelay", "$abstime", "@"):
            assert word not in text, f"{source.name} uses {word}"


def test_unit_current():
    assert fit.unit_current(0.3, 54e-15, 1.2, 860e6) == pytest.approx(33.44e-6, rel=1e-3)
    assert math.isclose(fit.unit_current(0.3, 54e-15, 1.2, 470e6) / fit.unit_current(0.3, 54e-15, 1.2, 860e6),
                        470 / 860)


# TRACKING

def test_tracking_reads_settled_currents(tmp_path):
    path = tmp_path / "tracking.txt"
    path.write_text("unit_n unit_p early_n early_p supply\n34e-6 33e-6 34.1e-6 33.2e-6 -8e-4\n")
    assert fit.read_tracking(path) == pytest.approx((34e-6, 33e-6, 8e-4))


def test_unsettled_tracking_fails(tmp_path):
    path = tmp_path / "tracking.txt"
    path.write_text("unit_n unit_p early_n early_p supply\n34e-6 33e-6 30e-6 33e-6 -8e-4\n")
    with pytest.raises(fit.FitError, match="moves by more than"):
        fit.read_tracking(path)


# DRAWN CORRECTORS

def test_drawn_correctors():
    lines = fit.drawn_correctors(CASES / "fit_drawn.spice")
    text = "\n".join(lines)
    assert ".subckt octave_invl_drawn in out vbn vbp vdd vss" in text
    assert "Xf206 high in out vdd sg13_lv_pmos w=6u" in text
    assert "Xf500 vdd vbp high vdd" in text
    assert "Xf156 out in high vdd" in text  # the ring's input is node 3
    assert "Xf597 out in low vss" in text  # the complement's input is node 4
    assert "Cw1307" not in text  # the model IP carries the wiring
    assert len([line for line in lines if line.startswith("Xf")]) == 12


def test_drawn_corrector_missing_device_fails():
    with pytest.raises(fit.FitError, match="not 4|reaches node"):
        fit.drawn_correctors(CASES / "fit_drawn_short.spice")


# CORRECTOR EDGES

def trapezoid(phase, rise_at, edge):
    """A rail-to-rail wave rising through mid-rail at rise_at and falling at rise_at + 180, 20 to 80 percent in edge."""
    ramp = edge / 0.6
    up = np.clip(((phase - rise_at + 180) % 360 - 180) / ramp + 0.5, 0, 1)
    down = np.clip(((phase - rise_at - 180 + 180) % 360 - 180) / ramp + 0.5, 0, 1)
    return VDD * np.where(((phase - rise_at) % 360) < 90, up, np.where(((phase - rise_at) % 360) < 270, 1 - down, up))


def test_edge_figures_known():
    fin = 1e9
    time = np.linspace(2.5 / fin, 4 / fin, 5401)
    voltage = trapezoid(time * fin * 360, 12.0, 48.0)
    figures = fit.edge_figures(time, voltage, VDD, fin)
    assert figures == pytest.approx([12.0, 48.0, 12.0, 48.0], abs=0.05)


def test_edge_figures_late_fall():
    fin = 1e9
    time = np.linspace(2.5 / fin, 4 / fin, 5401)
    phase = time * fin * 360
    voltage = np.where(((phase + 90) % 360) < 210, trapezoid(phase, -8.0, 60.0), trapezoid(phase, -8.0 + 30, 60.0))
    figures = fit.edge_figures(time, voltage, VDD, fin)
    assert figures[0] == pytest.approx(-8.0, abs=0.05)
    assert figures[2] == pytest.approx(22.0, abs=0.05)


def test_edge_figures_flat_node_fails():
    fin = 1e9
    time = np.linspace(2.5 / fin, 4 / fin, 1001)
    with pytest.raises(fit.FitError):
        fit.edge_figures(time, np.full_like(time, 0.3 * VDD), VDD, fin)


def test_scaled_corrector():
    params = {"gm_unit": 20.0, "ratio_up": 4.0, "ratio_dn": 5.0, "shoot_unit": 1.5, "vtrip": 0.6}
    result = fit.scaled(params, 1.25, 0.8, 2.0)
    assert result == {"gm_unit": 40.0, "ratio_up": 5.0, "ratio_dn": 4.0, "shoot_unit": 3.0, "vtrip": 0.6}


def test_run_limit(monkeypatch):
    monkeypatch.setenv(fit.RUN_LIMIT, "0")
    with pytest.raises(fit.FitError):
        fit.run_slots()
    monkeypatch.setenv(fit.RUN_LIMIT, "two")
    with pytest.raises(fit.FitError):
        fit.run_slots()


def test_stage_transfer_known():
    fin = 1e9
    time = np.linspace(2.5 / fin, 4 / fin, 5401)
    phase = time * fin * 360
    figures = fit.stage_figures(time, trapezoid(phase, 5.0, 50.0), trapezoid(phase, 5.0 + 0.4 * fit.EDGE_SHIFT, 50.0),
                                VDD, fin)
    assert figures[:4] == pytest.approx([5.0, 50.0, 5.0, 50.0], abs=0.05)
    assert figures[4] == pytest.approx(0.4, abs=0.01)


def test_edge_table_short_fails(tmp_path):
    path = tmp_path / "edge.txt"
    path.write_text("time v(node0)\n0 0\n1e-12 0.1\n")
    with pytest.raises(fit.FitError, match="columns"):
        fit.edge_table(path, 1, VDD, 1e9)


# MISMATCH SAMPLES

def test_held_rails():
    lines = fit.bias_rails({}, VDD, {"vbn": 0.55, "vbp": 0.62})
    assert "vbnheld vbn 0 0.55" in lines and "vbpheld vbp 0 0.62" in lines
    assert not any(line.startswith(("ibias", "x")) for line in lines)


def test_garbled_nominal_fails(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_FIN", "860e6"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.setenv(fit.NOMINAL, str(CASES / "fit_nominal_garbled.json"))
    assert fit.main([]) == 1
    assert "not a nominal fit" in capsys.readouterr().err
    monkeypatch.setenv(fit.NOMINAL, str(tmp_path / "absent.json"))
    assert fit.main([]) == 1
