import json
import math
from pathlib import Path

import pytest

from gigcap import corners, equations, gmid, ngspice, proof, sizing
from gigcap.parasitics import ParasiticsError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "design" / "sar10.sizing.json"
TT = corners.named("tt")


def committed():
    return json.loads(SIZING.read_text())


# tolerances

@pytest.mark.parametrize("part", sorted(proof.TOLERANCES))
@pytest.mark.parametrize("simulated", [230.8, -0.9])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("scale, holds", [(0.999, True), (1.001, False)])
def test_tolerance_just_past_on_both_sides(part, simulated, side, scale, holds):
    prediction = simulated * (1 + side * proof.TOLERANCES[part] * scale)
    assert proof.row(part, "figure", "unit", prediction, simulated).holds is holds


@pytest.mark.parametrize("part, tolerance", [("weights", 0.01), ("dnl", 0.2), ("noise", 0.2)])
def test_tolerances_are_those_of_the_table(part, tolerance):
    assert proof.TOLERANCES[part] == tolerance


def test_wrong_sign_misses():
    assert not proof.row("dnl", "figure", "LSB", 0.9, -0.9).holds


@pytest.mark.parametrize("prediction, simulated", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf), (None, 1.0)])
def test_figure_that_cannot_be_judged_fails(prediction, simulated):
    with pytest.raises(proof.ProofError):
        proof.row("noise", "figure", "unit", prediction, simulated)


def test_miss_line_of_the_flicker_density():
    found = proof.noise_rows({"sv_2meg_nv": 15.5, "sv_1k_nv": 223.0}, {"sv_2meg_nv": 14.1, "sv_1k_nv": 333.1})
    assert [entry.holds for entry in found] == [True, False]
    assert found[1].miss() == "proof: noise density at 1 kHz misses ngspice by more than 20 %"


# parts

def test_all_parts_and_their_order():
    assert proof.chosen(["noise", "all", "weights"]) == list(proof.PARTS)
    assert proof.chosen(["noise", "dnl"]) == ["dnl", "noise"]


@pytest.mark.parametrize("names", [["nokind"], []])
def test_unknown_or_no_part_fails(names):
    with pytest.raises(proof.ProofError):
        proof.chosen(names)
    assert proof.main(names or [""]) == 2


@pytest.mark.parametrize("part", ["current", "wakeup"])
def test_parts_not_built_fail(part, tmp_path, capsys):
    assert proof.main([part, "--work", str(tmp_path)]) == 1
    assert f"proof: {part} cannot run, not built" in capsys.readouterr().out


def test_failed_extraction_stops_the_parts_that_need_it(tmp_path):
    def broken(folder, cell):
        raise ParasiticsError("signoff extract failed: no layout")

    paths = {"extracted": tmp_path}
    rows, failed = proof.prove(["weights", "noise"], paths, tmp_path, 1, extract_cell=broken)
    assert rows == [] and set(failed) == {"weights", "noise"}
    assert "no layout" in failed["noise"]


def test_missing_sizing_fails_the_noise_part(tmp_path):
    paths = {"sizing": tmp_path / "none.json", "extracted": tmp_path}
    rows, failed = proof.prove(["noise"], paths, tmp_path, 1, extract_cell=lambda folder, cell: tmp_path / cell)
    assert rows == [] and "no such file" in failed["noise"]


# inputs

@pytest.mark.parametrize("text", [None, "{not json", "\xff\xfe"])
def test_missing_or_garbled_json_fails(tmp_path, text):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_bytes(text.encode("latin-1"))
    with pytest.raises(proof.ProofError):
        proof.read_json(path)


@pytest.mark.parametrize("model", [{}, {"sv_white_nv": 14.7}, {"sv_white_nv": "x", "sv_1k_nv": 222.0},
                                   {"sv_white_nv": -1.0, "sv_1k_nv": 222.0}])
def test_missing_or_garbled_noise_model_fails(model):
    held = {"predictions": {"comparator_model": {"tt": model}}}
    with pytest.raises(proof.ProofError):
        proof.noise_predictions(held)


@pytest.mark.parametrize("drop", ["cs_ff", "cpar_msb_ff", "cpar_lsb_ff"])
def test_missing_extracted_capacitance_fails(drop):
    found = {"cs_ff": 662.4, "cpar_msb_ff": 840.4, "cpar_lsb_ff": 783.7}
    del found[drop]
    with pytest.raises(proof.ProofError):
        proof.weight_predictions(committed(), found, TT.vdda)


def test_missing_fitted_unit_fails():
    found = {"cs_ff": 662.4, "cpar_msb_ff": 840.4, "cpar_lsb_ff": 783.7}
    with pytest.raises(proof.ProofError):
        proof.weight_predictions({"predictions": {"nodes": {}}}, found, TT.vdda)


@pytest.mark.parametrize("text", [None, "unit_f = [", "unit_f = 300e-15\npar_msb_f = 0.45e-12\n",
                                  (CASES / "bridge_3pct.toml").read_text().replace("bridge_factor = 1.03",
                                                                                   "bridge_factor = -1.03")])
def test_missing_or_garbled_bridge_case_fails(tmp_path, text):
    path = tmp_path / "case.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(proof.ProofError):
        proof.bridge_case(path)


def test_missing_case_array_fails(tmp_path):
    with pytest.raises(proof.ProofError):
        proof.dnl_transient(tmp_path / "none.sp", 3.3, tmp_path / "run")


def test_garbled_case_array_fails(tmp_path):
    path = tmp_path / "cdac.sp"
    path.write_text(".subckt cdac msb lsb\nc9 msb lsb 4.8p\n.ends cdac\n")
    with pytest.raises(ngspice.SimulationError):
        proof.dnl_transient(path, 3.3, tmp_path / "run")


def test_node_voltages_that_do_not_move_fail():
    with pytest.raises(proof.ProofError):
        proof.dnl_from_nodes({1: 1.0, 511: 1.2, 512: 1.3, 1023: 1.0})


# hand calculations

def split_array_hand(unit, bridge, par_lsb):
    """Weights of bits 9 and 4 in LSB: an LSB-side plate reaches the MSB node through the divider
    k = Cs / (32 Cu + C_par,LSB + Cs), and C_par,MSB scales every weight alike."""
    k = bridge / (32 * unit + par_lsb + bridge)
    full = 31 * unit + 32 * unit * k
    return 1024 * 16 * unit / full, 1024 * 16 * unit * k / full


def test_weight_prediction_hand_value():
    held = {"predictions": {"nodes": {"tt": {"unit_f": 600e-15}}}}
    found = {"cs_ff": 640.0, "cpar_msb_ff": 800.0, "cpar_lsb_ff": 900.0}
    weights = proof.weight_predictions(held, found, TT.vdda)
    bit9, bit4 = split_array_hand(600e-15, 640e-15, 900e-15)
    assert weights[0] == pytest.approx(bit9, rel=1e-9, abs=0)
    assert weights[5] == pytest.approx(bit4, rel=1e-9, abs=0)
    # k = 640 / 20740 = 0.030858 against 1/32, so bit 4 is 16384 k / (31 + 32 k) = 15.806 LSB
    assert weights[5] == pytest.approx(15.806, abs=0.002)


def carry_dnl_hand(unit, bridge, par_lsb):
    """DNL of code 511: the MSB units weigh 1 and the LSB ones k, the code is 16 - 15 - 31 k MSB units wide and
    the average step is (31 + 30 k) / 1022."""
    k = bridge / (32 * unit + par_lsb + bridge)
    return (16 - 15 - 31 * k) / ((31 + 30 * k) / 1022) - 1


def test_dnl_prediction_hand_value():
    array, vdda = proof.bridge_case(CASES / "bridge_3pct.toml")
    hand = carry_dnl_hand(300e-15, array.bridge, 0.48e-12)
    assert hand == pytest.approx(-0.901, abs=0.002)
    assert proof.dnl_prediction(array, vdda) == pytest.approx(hand, rel=1e-6, abs=0)


def test_dnl_from_nodes_hand_value():
    # a node 2 mV a code, with code 512 only 0.1 LSB above code 511
    volts = {1: 0.002, 511: 1.022, 512: 1.0222, 1023: 2.046}
    assert proof.dnl_from_nodes(volts) == pytest.approx(1022 * 0.0002 / 2.044 - 1, rel=1e-12, abs=0)
    assert proof.dnl_from_nodes(volts) == pytest.approx(-0.9, abs=1e-9)


def test_dnl_transient_against_the_hand_value(tmp_path):
    array, vdda = proof.bridge_case(CASES / "bridge_3pct.toml")
    volts = proof.dnl_transient(CASES / "cdac_bridge_3pct.sp", vdda, tmp_path)
    assert proof.dnl_from_nodes(volts) == pytest.approx(carry_dnl_hand(300e-15, array.bridge, 0.48e-12), rel=0.01,
                                                        abs=0)


def test_spot_density_hand_value():
    # 14.67 white and 222.55 at 1 kHz: at 2 MHz the 1/f part is 222.55 / sqrt(2000) = 4.976
    assert proof.spot_density(14.67, 222.55, 2e6) == pytest.approx(math.sqrt(14.67 ** 2 + 4.9764 ** 2), rel=1e-4)
    assert proof.spot_density(14.67, 222.55, 1e3) == pytest.approx(223.033, rel=1e-5)


def test_noise_model_is_the_gm_id_model_of_inv1(tmp_path):
    # the committed prediction again from sweeps of lone sg13_hv devices at the length of INV1, so it owes nothing
    # to a run of the comparator's netlist
    held = committed()
    first = held["comparator"]["devices"]["mn1"]
    tables = {(table.device, table.corner): table
              for table in (gmid.sweep(kind, TT, tmp_path / kind, (first["l"],)) for kind in ("nmos", "pmos"))}
    model = sizing.inverter(tables, "tt", first["w"], first["l"], TT.vdda)
    attenuation = abs(held["predictions"]["attenuation"])
    stored = held["predictions"]["comparator_model"]["tt"]
    assert model["white_v_rthz"] / attenuation * 1e9 == pytest.approx(stored["sv_white_nv"], rel=2e-3, abs=0)
    assert model["flicker_1k_v_rthz"] / attenuation * 1e9 == pytest.approx(stored["sv_1k_nv"], rel=2e-3, abs=0)
