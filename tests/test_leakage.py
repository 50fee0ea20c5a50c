import dataclasses
import json

import pytest

from gigcap import corners, leakage, ngspice
from gigcap.leakage import LeakageError

# each cell's mean within 10 % of the Liberty, as the kit notes found on a whole block, and every state within 15 %
MEAN_TOLERANCE = 0.10
STATE_TOLERANCE = 0.15
INVERTER = {"sg13g2_inv_1": leakage.CELLS["sg13g2_inv_1"]}


@pytest.fixture(scope="module")
def typical():
    return corners.named("tt")


# against the liberty of the typical corner

@pytest.fixture(scope="module")
def liberty():
    path = leakage.kit_file(leakage.LIBERTY)
    return {cell: leakage.liberty_leakage(path, cell, states) for cell, states in leakage.CELLS.items()}


@pytest.fixture(scope="module")
def measured_at_liberty(tmp_path_factory, typical, liberty):
    # The Liberty was characterised at 25 C and 1.2 V, while tt of the specification is at 27 C, so the tt models
    # are run at the Liberty's own temperature and voltage.
    _, voltage, temperature = liberty["sg13g2_inv_1"]
    corner = dataclasses.replace(typical, temp=temperature, vddd=voltage)
    return leakage.measure(corner, tmp_path_factory.mktemp("liberty"))


def test_liberty_corner_is_the_typical_one(liberty):
    for _, voltage, temperature in liberty.values():
        assert (voltage, temperature) == (1.2, 25.0)


@pytest.mark.parametrize("cell", list(leakage.CELLS))
def test_mean_matches_the_liberty_at_tt(liberty, measured_at_liberty, cell):
    expected, _, _ = liberty[cell]
    found = measured_at_liberty[cell]
    assert set(found) == set(expected)
    mean_liberty = sum(expected.values()) / len(expected)
    mean_found = sum(found.values()) / len(found)
    assert mean_found == pytest.approx(mean_liberty, rel=MEAN_TOLERANCE, abs=0)
    for state, value in expected.items():
        assert found[state] == pytest.approx(value, rel=STATE_TOLERANCE, abs=0), state


def test_liberty_power_is_taken_over_the_supply():
    # inv_1 with A high: 82.469 pW at 1.2 V
    path = leakage.kit_file(leakage.LIBERTY)
    currents, _, _ = leakage.liberty_leakage(path, "sg13g2_inv_1", INVERTER["sg13g2_inv_1"])
    assert currents["a1"] == pytest.approx(82.469e-12 / 1.2, rel=1e-9, abs=0)


# states

def test_every_input_combination_and_stored_value():
    assert [state.name for state in leakage.CELLS["sg13g2_nand2_1"]] == ["a0_b0", "a0_b1", "a1_b0", "a1_b1"]
    assert [state.outputs["Y"] for state in leakage.CELLS["sg13g2_nand2_1"]] == [1, 1, 1, 0]
    flip_flop = leakage.CELLS["sg13g2_dfrbp_1"]
    assert {(state.inputs["CLK"], state.inputs["D"], state.outputs["Q"]) for state in flip_flop} == \
        {(clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)}
    assert all(state.inputs["RESET_B"] == 1 and state.outputs["Q_N"] == 1 - state.outputs["Q"] for state in flip_flop)


def test_flip_flop_holds_the_stored_value_at_every_corner(tmp_path):
    # measure() refuses a state whose outputs settled elsewhere, so a run at every corner checks every nodeset
    cells = {"sg13g2_dfrbp_1": leakage.CELLS["sg13g2_dfrbp_1"]}
    for corner in corners.load():
        found = leakage.measure(corner, tmp_path / corner.name, cells)
        assert len(found["sg13g2_dfrbp_1"]) == 8


# mean and worst state against hand values

@pytest.mark.parametrize("values", [{"a0": 1e-9, "a1": 4e-9, "b0": 2e-9}, {"b0": 2e-9, "a1": 4e-9, "a0": 1e-9}])
def test_mean_and_worst_state(values):
    mean, worst = leakage.average(values)
    assert mean == pytest.approx(7e-9 / 3, rel=1e-12, abs=0)
    assert worst == "a1"


@pytest.mark.parametrize("low, high", [("a0", "a1"), ("a1", "a0")])
def test_summary_hand_values(typical, low, high):
    results = {"tt": {cell: {state.name: 1e-12 for state in states} for cell, states in leakage.CELLS.items()}}
    results["tt"]["sg13g2_inv_1"] = {low: 30e-12, high: 90e-12}
    record = leakage.summary(results, [typical], "kit.spice")
    entry = record["cells"]["sg13g2_inv_1"]["corners"]["tt"]
    assert entry["mean_na"] == pytest.approx(0.06, rel=1e-12, abs=0)
    assert (entry["worst_state"], entry["worst_na"]) == (high, pytest.approx(0.09, rel=1e-12, abs=0))


def test_no_states_to_average():
    with pytest.raises(LeakageError, match="no states"):
        leakage.average({})


# missing or garbled inputs

def test_missing_netlist_fails(tmp_path, typical):
    with pytest.raises(LeakageError, match="no such netlist"):
        leakage.measure(typical, tmp_path, INVERTER, netlist=tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    (".subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n", "no subcircuit sg13g2_inv_1"),
    (".subckt sg13g2_inv_1 Y A VDD\n.ends\n", "has ports"),
    (".subckt sg13g2_inv_1 Y A VDD VSS GND\n.ends\n", "has ports")])
def test_garbled_netlist_fails(tmp_path, typical, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(LeakageError, match=message):
        leakage.measure(typical, tmp_path, INVERTER, netlist=path)


def test_flip_flop_without_its_latch_nodes_fails(tmp_path, typical):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\nXN0 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                    ".ends\n")
    with pytest.raises(LeakageError, match="no node net2, net4, net5, net6"):
        leakage.measure(typical, tmp_path, {"sg13g2_dfrbp_1": leakage.CELLS["sg13g2_dfrbp_1"]}, netlist=path)


def test_continued_subcircuit_line_is_read(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A\n+ VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\n.ends\n")
    assert leakage.subcircuits(path, ["sg13g2_inv_1"])["sg13g2_inv_1"]["ports"] == ["Y", "A", "VDD", "VSS"]


def test_run_without_figures_fails(monkeypatch, tmp_path, typical):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: {})
    with pytest.raises(ngspice.SimulationError, match="printed no supply, inputs"):
        leakage.measure(typical, tmp_path, INVERTER)


def test_state_that_settled_elsewhere_fails(monkeypatch, tmp_path, typical):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: {"supply": 1e-11, "inputs": 0.0, "out_y": 0.6})
    with pytest.raises(LeakageError, match="settled with Y at 0.6 V"):
        leakage.measure(typical, tmp_path, INVERTER)


def test_negative_leakage_fails(monkeypatch, tmp_path, typical):
    def run(body, corner, folder, **kwargs):
        return {"supply": -1e-12, "inputs": 0.0, "out_y": corner.vddd if "va a 0 0" in body else 0.0}
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(LeakageError, match="draws -1e-12 A"):
        leakage.measure(typical, tmp_path, INVERTER)


LIBERTY = """library (excerpt) {
  leakage_power_unit : "1pW";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sg13g2_inv_1) {
    leakage_power () {
      value : 82.469;
      when : "A&!Y";
    }
    leakage_power () {
      value : 43.5374;
      when : "!A&Y";
    }
  }
}
"""


def liberty_file(tmp_path, old="", new=""):
    path = tmp_path / "excerpt.lib"
    assert old in LIBERTY
    path.write_text(LIBERTY.replace(old, new, 1))
    return path


def test_liberty_excerpt_reads(tmp_path):
    currents, voltage, temperature = leakage.liberty_leakage(liberty_file(tmp_path), "sg13g2_inv_1",
                                                             INVERTER["sg13g2_inv_1"])
    assert currents == {"a0": pytest.approx(43.5374e-12 / 1.2, rel=1e-6, abs=0), "a1": pytest.approx(82.469e-12 / 1.2, rel=1e-6, abs=0)}
    assert (voltage, temperature) == (1.2, 25.0)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LeakageError, match="no such Liberty file"):
        leakage.liberty_leakage(tmp_path / "none.lib", "sg13g2_inv_1", INVERTER["sg13g2_inv_1"])


@pytest.mark.parametrize("old, new, message", [
    ("cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)", "no cell sg13g2_inv_1"),
    ('"A&!Y"', '"A|!Y"', "cannot read the condition"),
    ('"A&!Y"', '"A&!Z"', "names Z"),
    ('"!A&Y"', '"A&!Y"', "0 leakage_power groups of sg13g2_inv_1 hold in a0"),
    ('"A&!Y"', '"!A"', "2 leakage_power groups of sg13g2_inv_1 hold in a0"),
    ("value : 82.469", "value : 8x2", "not a number"),
    ("value : 82.469", "value : 0", "leaks 0.0"),
    ('"1pW"', '"1pJ"', "leakage_power_unit"),
    ("nom_voltage : 1.2;", "", "no nom_voltage"),
    ("  }\n}\n", "", "not closed")])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(LeakageError, match=message):
        leakage.liberty_leakage(liberty_file(tmp_path, old, new), "sg13g2_inv_1", INVERTER["sg13g2_inv_1"])


# command line and leakage.json

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fit")
    assert leakage.main(["--out", str(folder), "--workers", "1", "--corner", "tt"]) == 0
    return folder / "leakage.json"


def test_written_table_reads_back(written, typical):
    table = leakage.read(written, [typical])
    record = json.loads(written.read_text())
    assert set(table) == set(leakage.CELLS)
    for cell, values in table.items():
        states = record["cells"][cell]["corners"]["tt"]["states_na"]
        assert values["tt"] == pytest.approx(sum(states.values()) / len(states), rel=1e-12, abs=0)
        assert 0 < values["tt"] < 10


def test_run_at_an_unknown_corner_fails(tmp_path, capsys):
    assert leakage.main(["--out", str(tmp_path), "--corner", "tt_hot"]) == 1
    assert "no corner 'tt_hot'" in capsys.readouterr().err
    assert not (tmp_path / "leakage.json").exists()


def test_table_without_a_corner_fails(written):
    with pytest.raises(LeakageError, match="no leakage for 'ff_bcs_hot'"):
        leakage.read(written, [corners.named("tt"), corners.named("ff_bcs_hot")])


def test_table_taken_at_other_conditions_fails(tmp_path, written, typical):
    record = json.loads(written.read_text())
    record["corners"]["tt"]["temp_c"] = 25.0
    path = tmp_path / "leakage.json"
    path.write_text(json.dumps(record))
    with pytest.raises(LeakageError, match="corner tt was taken at tt, 25 C and 1.2 V"):
        leakage.read(path, [typical])


@pytest.mark.parametrize("text, message", [("", "not JSON"), ("{", "not JSON"), ("{}", "no leakage for"),
                                           ("[]", "no leakage for")])
def test_garbled_table_fails(tmp_path, typical, text, message):
    path = tmp_path / "leakage.json"
    path.write_text(text)
    with pytest.raises(LeakageError, match=message):
        leakage.read(path, [typical])


@pytest.mark.parametrize("value", [-0.5, 0.0, "NaN", "x"])
def test_table_with_a_bad_value_fails(tmp_path, written, typical, value):
    record = json.loads(written.read_text())
    record["cells"]["sg13g2_inv_1"]["corners"]["tt"]["mean_na"] = value
    path = tmp_path / "leakage.json"
    path.write_text(json.dumps(record))
    with pytest.raises(LeakageError):
        leakage.read(path, [typical])


def test_missing_table_fails(tmp_path, typical):
    with pytest.raises(LeakageError, match="run make fit first"):
        leakage.read(tmp_path / "leakage.json", [typical])
