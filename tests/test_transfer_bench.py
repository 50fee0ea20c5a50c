import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from gigcap import corners, equations, model, ngspice
from gigcap.benches import transfer
from gigcap.benches.transfer import TransferError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BRIDGE_CASE = CASES / "cdac_bridge_3pct.sp"
ROUND = CASES / "comparator_figures.json"
TT = corners.named("tt")
LSB = TT.vdda / 1024
BINARY = [2.0 ** k for k in range(9, -1, -1)]
QUIET = {"vn_in_uv": 0.0, "az_residue_mv": 0.0, "band_lsb": 0.0, "band9_below_lsb": 0.0}


def ideal_array(weights=BINARY, attenuation=0.95):
    found = dict(zip(transfer.WEIGHTS, weights))
    found.update(wt_lsb=1.0, attenuation=attenuation, cu_ff=600.0, cu_lsb_side_ff=600.0, cs_ff=640.0,
                 cpar_msb_ff=800.0, cpar_lsb_ff=800.0)
    return found


def quiet_inputs(weights=BINARY):
    inputs = transfer.loop_inputs(ideal_array(weights), QUIET, TT)
    return {**inputs, "sigma_ktc": 0.0}


# hand checks

def test_ideal_weights_without_noise_give_the_quantisation_sndr():
    found, static, _ = transfer.figures(quiet_inputs(), TT.vdda)
    assert found["sndr_db"] == pytest.approx(61.96, rel=0, abs=0.3)
    assert np.abs(static.dnl).max() < 1e-9 and np.abs(static.inl).max() < 1e-9
    assert abs(found["gain_error_pct"]) < 1e-9


@pytest.fixture(scope="module")
def bridge_case(tmp_path_factory):
    return transfer.array_figures(BRIDGE_CASE, TT, tmp_path_factory.mktemp("bridge"))


def test_bridge_case_weights_follow_the_equations(bridge_case):
    case = dict(unit=300e-15, par_msb=0.45e-12, par_lsb=0.48e-12)
    array = equations.nominal(case["unit"], case["par_msb"], case["par_lsb"],
                              bridge=1.03 * equations.bridge_for(case["unit"], case["par_lsb"]))
    expected = equations.weights(array, TT.vdda) / LSB
    found = [bridge_case[name] for name in transfer.WEIGHTS]
    assert found == pytest.approx(list(expected), rel=1e-3, abs=0)


def test_bridge_case_carry_dnl_against_the_equations(bridge_case):
    # design review DR5: the DNL at the mid-scale carry from ngspice weights within 20 % of equations (1) to (4)
    array = equations.nominal(300e-15, 0.45e-12, 0.48e-12, bridge=1.03 * equations.bridge_for(300e-15, 0.48e-12))
    levels = equations.levels(array, TT.vdda)
    expected = (levels[512] - levels[511]) / ((levels[1023] - levels[1]) / 1022) - 1
    inputs = transfer.loop_inputs(bridge_case, QUIET, TT)
    found, static, _ = transfer.figures({**inputs, "sigma_ktc": 0.0}, TT.vdda)
    assert -0.95 < expected < -0.85
    assert static.dnl[510] == pytest.approx(expected, rel=0.2, abs=0)
    assert found["dnl_min_lsb"] == static.dnl[510]


def test_msb_node_hand_value():
    array = ideal_array()
    lsb_side = 32 * 600e-15 + 800e-15
    hand = 31 * 600e-15 + 800e-15 + 640e-15 * lsb_side / (640e-15 + lsb_side)
    assert transfer.msb_node_f(array) == pytest.approx(hand, rel=1e-12, abs=0)
    inputs = transfer.loop_inputs(array, QUIET, TT)
    assert inputs["sigma_ktc"] == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / hand) / 0.95, rel=1e-6, abs=0)


def test_tt_weights_agree_with_the_weights_bench(tmp_path):
    extracted = ROOT / "build" / "extracted" / "cdac.spice"
    if not extracted.exists():
        if os.environ.get("GIGCAP_LAYOUT") == "1":
            pytest.fail(f"{extracted} is missing although GIGCAP_LAYOUT=1")
        pytest.skip(f"{extracted} is not built (make parasitics; GIGCAP_LAYOUT=1 makes its absence a failure)")
    held = json.loads((ROOT / "design" / "cdac.parasitics.json").read_text())
    found = transfer.array_figures(extracted, TT, tmp_path)
    for name in transfer.WEIGHTS + ("wt_lsb", "attenuation"):
        assert found[name] == pytest.approx(held[name], rel=1e-3, abs=0), name


# decision bands

def test_bands_widen_code_511_and_narrow_code_512():
    comparator = {**QUIET, "band_lsb": 0.1, "band9_below_lsb": 0.05}
    inputs = {**transfer.loop_inputs(ideal_array(), comparator, TT), "sigma_ktc": 0.0}
    _, static, _ = transfer.figures(inputs, TT.vdda)
    assert static.dnl[510] == pytest.approx(0.15, rel=0, abs=1e-3)
    assert static.dnl[511] == pytest.approx(-0.15, rel=0, abs=1e-3)
    assert inputs["shifts"][0] == pytest.approx(0.05 * LSB, rel=1e-12, abs=0)
    assert inputs["shifts"][1:] == pytest.approx(np.full(9, -0.1 * LSB), rel=1e-12, abs=0)


# worst codes, in both orders

def hand_linearity(weights):
    # T(k) of an ideal loop is the sum of the weights of the bits set in k
    codes = np.arange(1, 1024)
    bits = (codes[:, None] >> np.arange(9, -1, -1)) & 1
    levels = bits @ np.asarray(weights)
    step = (levels[-1] - levels[0]) / 1022
    return np.diff(levels) / step - 1, (levels - levels[0] - step * np.arange(1023)) / step


@pytest.mark.parametrize("bit9, bit4, widest, narrowest", [(512.3, 15.8, 510, 14), (511.8, 16.3, 14, 510)])
def test_widest_and_narrowest_codes_in_both_orders(bit9, bit4, widest, narrowest):
    weights = [bit9] + BINARY[1:5] + [bit4] + BINARY[6:]
    found, static, _ = transfer.figures(quiet_inputs(weights), TT.vdda)
    dnl, _ = hand_linearity(weights)
    assert dnl[widest] == pytest.approx(dnl.max(), rel=1e-9, abs=0)
    assert dnl[narrowest] == pytest.approx(dnl.min(), rel=1e-9, abs=0)
    assert found["dnl_max_lsb"] == pytest.approx(dnl.max(), rel=1e-6, abs=0)
    assert found["dnl_min_lsb"] == pytest.approx(dnl.min(), rel=1e-6, abs=0)


@pytest.mark.parametrize("bit9, bit4", [(512.4, 16.0), (511.6, 16.0), (512.0, 16.3), (512.0, 15.7)])
def test_inl_extremes_in_both_orders(bit9, bit4):
    weights = [bit9] + BINARY[1:5] + [bit4] + BINARY[6:]
    found, _, _ = transfer.figures(quiet_inputs(weights), TT.vdda)
    _, inl = hand_linearity(weights)
    assert found["inl_max_lsb"] == pytest.approx(inl.max(), rel=1e-6, abs=0)
    assert found["inl_min_lsb"] == pytest.approx(inl.min(), rel=1e-6, abs=0)
    assert found["inl_max_lsb"] > 0.1 and found["inl_min_lsb"] < -0.1


# refused inputs

@pytest.mark.parametrize("attenuation, ok", [(1.0, True), (1.000001, False), (0.0, False), (-0.95, False)])
def test_attenuation_bounds(attenuation, ok):
    if ok:
        transfer.loop_inputs(ideal_array(attenuation=attenuation), QUIET, TT)
    else:
        with pytest.raises(TransferError):
            transfer.loop_inputs(ideal_array(attenuation=attenuation), QUIET, TT)


def test_comparator_figures_read_at_the_corner():
    assert transfer.comparator_figures("ss_wcs_cold", ROUND) == {"vn_in_uv": 25.0, "az_residue_mv": 0.0,
                                                                "band_lsb": 0.1, "band9_below_lsb": 0.05}


@pytest.mark.parametrize("change", ["absent", "not json", "no corner", "no band", "band -1e-9", "bit 9 band -1e-9",
                                    "noise -1e-9", "band nan", "band text"])
def test_bad_comparator_figures_refused(tmp_path, change):
    path = tmp_path / "figures.json"
    record = json.loads(ROUND.read_text())
    figures = record["corners"]["tt"]
    if change == "not json":
        path.write_text("{corners: tt")
    elif change != "absent":
        if change == "no corner":
            del record["corners"]["tt"]
        elif change == "no band":
            del figures["band_lsb"]
        elif change == "band -1e-9":
            figures["band_lsb"] = -1e-9
        elif change == "bit 9 band -1e-9":
            figures["band9_below_lsb"] = -1e-9
        elif change == "noise -1e-9":
            figures["vn_in_uv"] = -1e-9
        elif change == "band nan":
            figures["band_lsb"] = float("nan")
        elif change == "band text":
            figures["band_lsb"] = "small"
        path.write_text(json.dumps(record))
    with pytest.raises(TransferError):
        transfer.comparator_figures("tt", path)


def test_zero_bands_and_noise_accepted(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps({"corners": {"tt": QUIET}}))
    assert transfer.comparator_figures("tt", path) == QUIET


def test_missing_netlist_fails(tmp_path, capsys):
    assert transfer.main(["--netlist", str(tmp_path / "absent.spice"), "--work", str(tmp_path),
                          "--comparator", str(ROUND)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_no_netlist_given_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert transfer.main(["--work", str(tmp_path), "--comparator", str(ROUND)]) == 1


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "cdac.spice"
    netlist.write_text(".subckt cdac msb lsb\nc1 msb lsb banana\n.ends cdac\n")
    assert transfer.main(["--netlist", str(netlist), "--work", str(tmp_path / "run"), "--comparator", str(ROUND)]) == 1


def test_unknown_corner_fails(tmp_path):
    assert transfer.main(["--netlist", str(BRIDGE_CASE), "--corner", "nokit_corner", "--work", str(tmp_path),
                          "--comparator", str(ROUND)]) == 1


@pytest.mark.parametrize("change", ["missing w5_lsb", "zero w5_lsb", "negative w9_lsb"])
def test_bad_ac_result_fails(tmp_path, monkeypatch, change):
    values = ideal_array()
    if change == "missing w5_lsb":
        del values["w5_lsb"]
    elif change == "zero w5_lsb":
        values["w5_lsb"] = 0.0
    else:
        values["w9_lsb"] = -512.0
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: dict(values))
    assert transfer.main(["--netlist", str(BRIDGE_CASE), "--work", str(tmp_path), "--comparator", str(ROUND)]) == 1


def test_garbled_ac_log_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse("w9_lsb = 511.9\nw8_lsb = nan\n")


def test_main_prints_every_figure(tmp_path, capsys):
    assert transfer.main(["--netlist", str(BRIDGE_CASE), "--work", str(tmp_path), "--comparator", str(ROUND)]) == 0
    printed = ngspice.parse(capsys.readouterr().out)
    for name in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "gain_error_pct", "sndr_db"):
        assert math.isfinite(printed[name]), name
    assert printed["dnl_min_lsb"] < -0.7


def test_same_seed_repeats():
    inputs = {**transfer.loop_inputs(ideal_array(), {**QUIET, "vn_in_uv": 800.0}, TT)}
    first, _, codes = transfer.figures(inputs, TT.vdda)
    again, _, repeat = transfer.figures(inputs, TT.vdda)
    assert first == again and np.array_equal(codes, repeat)
