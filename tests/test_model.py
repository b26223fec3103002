import json
from pathlib import Path

import pytest

from octave import model

CASES = Path(__file__).parent / "cases"


def params():
    return json.loads((CASES / "model_params.json").read_text())


def capacitors():
    return model.cascade_capacitors((CASES / "model_cascade.spice").read_text())


def netlist(draws=None):
    return model.model_netlist(params(), capacitors(), 470e6, draws)


# WIRING

def test_stage_inputs():
    found = model.instances(netlist())
    assert found["nl1_0"] == ("invl", ["in0", "s1_0", "iunit", "vdd", "vss"])
    assert found["nl7_3"] == ("invl", ["s6_3", "out3", "iunit", "vdd", "vss"])
    assert found["nr3_5"] == ("invr", ["s3_0", "s3_5", "iunit", "vdd", "vss"])
    assert found["nr2_6"] == ("invr", ["s2_1", "s2_6", "iunit", "vdd", "vss"])
    assert found["nc2_6"] == ("invc", ["s2_2", "s2_6", "iunit", "vdd", "vss"])
    assert found["nc7_1"] == ("invc", ["out5", "out1", "iunit", "vdd", "vss"])


def test_every_stage_node():
    found = model.instances(netlist())
    for stage in range(1, 8):
        for node in range(8):
            out = model.stage_node(stage, node)
            assert found[f"nl{stage}_{node}"][1][:2] == [model.stage_node(stage - 1, node), out]
            assert found[f"nr{stage}_{node}"][1][:2] == [model.stage_node(stage, (node + 3) % 8), out]
            assert found[f"nc{stage}_{node}"][1][:2] == [model.stage_node(stage, (node + 4) % 8), out]
    assert sum(cell in ("invl", "invr", "invc") for cell, _ in found.values()) == 3 * 7 * 8


def test_seed_polarities():
    found = model.instances(netlist())
    sources = {k: found[f"nseed{k}_1"][1][0] for k in range(8)}
    assert sources == {0: "outp", 1: "outp", 2: "outp", 3: "outn", 4: "outn", 5: "outn", 6: "outn", 7: "outp"}
    assert found["nseed3_2"] == ("seed2", ["seedmid3", "seed3", "vdd", "vss"])


def test_receiver_and_drivers():
    text = netlist()
    found = model.instances(text)
    assert found["nrx_first"][1][:2] == ["gate", "fb"]
    assert found["nrx_outp"][1][:2] == ["truemid", "outp"]
    assert found["nrx_outn"][1][:2] == ["compmid", "outn"]
    assert {tuple(found[f"nrx_latch{k}"][1][:2]) for k in range(1, 5)} == {
        ("truemid", "compmid"), ("compmid", "truemid"), ("outp", "outn"), ("outn", "outp")}
    assert found["ndrv5_3"] == ("drv3", ["drive5_2", "lo5", "vdd", "vss"])
    assert "rfeedback fb gate 210000" in text
    assert "rmixer5 lo5 mixergate5 40" in text


def test_bias_follows_the_run():
    text = netlist()
    card = next(line for line in text.split("\n") if line.startswith(".model m_bias "))
    assert "fin=4.7e+08" in card.split()


def test_mismatch_draws_get_own_cards():
    text = netlist({"nr3_5": {"gm_unit": 11.5, "ratio_up": 3.5, "ratio_dn": 3.25}})
    assert "nr3_5 s3_0 s3_5 iunit vdd vss m_nr3_5" in text
    assert ".model m_nr3_5 octave_invlim gm_unit=11.5 ratio_up=3.5 ratio_dn=3.25" in text
    with pytest.raises(model.ModelError):
        netlist({"nr9_5": {"gm_unit": 11.5}})


def test_missing_cell_fails():
    incomplete = params()
    del incomplete["cells"]["rx_latch"]
    with pytest.raises(model.ModelError, match="rx_latch"):
        model.model_netlist(incomplete, capacitors(), 860e6)


# EXTRACTED CAPACITANCES

def test_capacitor_mapping():
    assert capacitors() == [
        ("Cw0", "in0", "in4", "1.5e-15"),
        ("Cw1", "in0", "0", "7.5e-15"),
        ("Cw2", "s1_0", "0", "4e-16"),
        ("Cw3", "0", "s3_5", "2e-16"),
        ("Cw6", "s6_7", "out7", "6e-16"),
    ]
    assert "Cw3 0 s3_5 2e-16 scale={cap_cpara}" in netlist()


def test_garbled_capacitor_fails():
    with pytest.raises(model.ModelError, match="line 6"):
        model.cascade_capacitors((CASES / "model_garbled.spice").read_text())


def test_unscaled_capacitor_fails():
    with pytest.raises(model.ModelError, match="line 9"):
        model.cascade_capacitors((CASES / "model_unscaled.spice").read_text())


def test_missing_cascade_fails():
    with pytest.raises(model.ModelError, match="octave_cascade"):
        model.cascade_capacitors(".subckt octave_stage a b\n.ends octave_stage\n")


# TRANSISTOR DECK

def test_transistor_deck_follows_the_bench():
    deck = model.transistor_deck(CASES / "model_header.spice", CASES / "model_cells.spice", 1.32, 470e6, 0.4)
    lines = [line.strip().lower() for line in deck.split("\n")]
    subcircuits = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert sorted(subcircuits) == ["mixer_load", "octave_node_wires", "octave_rx", "octave_stage", "octave_top"]
    assert not any(line.startswith(".include") and "cells" not in line for line in lines)
    assert "xdut lo_in lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 octave_top" in lines
    assert lines[-5:-2] == [".param vdd=1.32", ".param fin=470000000", ".param vin=0.4"]
    tran = next(line for line in lines if line.startswith(".tran"))
    assert tran.startswith(".tran {1/(150*fin)}")


def test_point_of_a_row_without_one():
    assert float(model.bench_default("fin")) == 860e6
    assert float(model.bench_default("vin")) == 0.4
    with pytest.raises(model.ModelError):
        model.bench_default("cload")
