import math
from pathlib import Path

import pytest

from gigcap import corners, track

ROOT = Path(__file__).resolve().parents[1]
GATES = {name: {"units": 1, "w": width, "l": 0.45, "ng": 1}
         for name, width in zip(track.GATES, (3.0, 1.5, 1.0, 0.5, 0.5, 3.0, 1.5, 1.0, 0.5, 0.5, 0.5))}


def figures(peak=3.45, dip=-0.1, error=0.0):
    return {"msb_peak_v": peak, "lsb_min_v": dip, "msb_min_v": 3.0, "plate_error_lsb": error}


def test_estimate_hand_value():
    # ss_wcs_cold of the committed sizing: 622.7 ohm and 1000.9 ohm for 10 um; an 18 um hold is 345.9 ohm, the
    # 13.5 um of gates in parallel 741.4 ohm, so VIN 3.298 V rises the node by 3.298 x 345.9 / 1087.3 = 1.049 V
    resistance = {"pmos_ohm_10um": 622.7, "tg_ohm_10um": 1000.9}
    assert track.estimate(resistance, 18.0, GATES) == pytest.approx(1.0492, abs=2e-4)


def test_peak_just_past_its_bound_is_refused():
    vdda = 3.3
    passed, _, _ = track.misses({"tt": figures(peak=vdda + 0.2)}, vdda)
    refused, _, _ = track.misses({"tt": figures(peak=vdda + 0.201)}, vdda)
    assert passed == [] and len(refused) == 1 and "3.501 V" in refused[0]


def test_lsb_dip_and_settling_just_past_their_bounds_are_refused():
    _, end, _ = track.misses({"tt": figures(dip=-0.201)}, 3.3)
    start, _, _ = track.misses({"tt": figures(error=0.101)}, 3.3)
    assert len(end) == 1 and "-0.201 V" in end[0]
    assert len(start) == 1 and "0.101 LSB" in start[0]
    assert track.misses({"tt": figures(dip=-0.2, error=0.1)}, 3.3)[:2] == ([], [])


@pytest.mark.parametrize("peaks, worst", [((3.40, 3.47), "b"), ((3.47, 3.40), "a")])
def test_highest_peak_is_found_in_either_order(peaks, worst):
    results = {"a": figures(peak=peaks[0]), "b": figures(peak=peaks[1])}
    assert track.misses(results, 3.3)[2] == worst


def test_a_figure_that_is_not_a_number_is_a_miss():
    start, end, _ = track.misses({"tt": figures(peak=math.nan, dip=math.nan)}, 3.3)
    assert len(start) == 1 and len(end) == 1


def test_deck_holds_every_gate_and_its_driver_stand_in():
    text = track.deck(GATES, track.VIN_V, 300.0, 625e3)
    for name, plate in track.GATES.items():
        assert f"xn{name} {plate} g src vss" in text and f"xdn{name} {plate} down vss vss" in text
    assert text.count("sg13_hv_nmos") == 2 * len(track.GATES)
    assert ".param vin=3.298 t_on=300n tclk=1.6e-06" in text


def test_missing_array_fails(tmp_path):
    with pytest.raises(track.ngspice.SimulationError):
        track.run(corners.named("tt"), tmp_path / "absent.spice", tmp_path, GATES, 100.0, 625e3)


def test_fast_peak_against_the_estimate(tmp_path):
    # with a 10 ns turn-on the plates charge as fast as the gates let them, so the rise of the held node comes
    # near the divider estimate; the hold switch's drain junction clamps it below, so it must lie between half the
    # estimate and the estimate (ff_bcs_hot of the committed sizing: about 0.64 V against 1.05 V)
    import json
    import subprocess
    sizing = json.loads((ROOT / "design" / "sar10.sizing.json").read_text())
    netlist = tmp_path / "cdac.spice"
    subprocess.run([str(ROOT / ".venv-hdl21" / "bin" / "python"), "-m", "gigcap.generators.cdac", "--sizing",
                    str(ROOT / "design" / "sar10.sizing.json"), "--out", str(netlist)], cwd=ROOT, check=True)
    corner = corners.named("ff_bcs_hot")
    gates = sizing["switches"]["input_gates"]
    found = track.run(corner, netlist, tmp_path, gates, 10.0, sizing["clock_hz"])
    rise = found["msb_peak_v"] - corner.vdda
    estimate = track.estimate(sizing["predictions"]["switch_resistance_ohm_10um"][corner.name],
                              sizing["switches"]["msb_hold"]["w"], gates)
    assert 0.5 * estimate < rise < estimate
