"""The measurements of benches/decision.sp on a stand-in comparator with a known offset and output delay,
loaded by a small stand-in array, against hand values: the smallest decided overdrive of each search, and the
decision times."""
import math
from pathlib import Path

import pytest

from gigcap import corners, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
STANDIN = (CASES / "decision_standin.sp").read_text()
# every plate of the stand-in array moves together and nothing else loads IN, so a plate step reaches IN whole
ARRAY = CASES / "cdac_standin.sp"
LSB = 3.3 / 1024
RESOLUTION = 1 / 256
MAY_FAIL = ("fall_at", "rise_at", "carry_at")


def run(tmp_path, offset_lsb, tau):
    name = f"{offset_lsb:g}_{tau:g}"
    netlist = tmp_path / f"standin_{name}.sp"
    netlist.write_text(STANDIN.replace("OFFSET", f"{offset_lsb * LSB:.6e}").replace("TAU", f"{tau:g}"))
    values = ngspice.run(ngspice.deck_body(ROOT / "benches" / "decision.sp"), corners.named("tt"), tmp_path / name,
                         [netlist, ARRAY], may_fail=MAY_FAIL)
    names = ("band_lsb", "band9_below_lsb", "band9_above_lsb", "decide_down_ns", "decide_up_ns", "decide_carry_ns",
             "wrong_decisions")
    return dict(zip(names, ngspice.need(values, *names)))


@pytest.mark.parametrize("offset_lsb", [0.3, -0.2])
def test_band_of_each_search_against_the_offset(tmp_path, offset_lsb):
    # OUT is high below trip + offset: a positive offset must be overcome by an overdrive above the trip
    # point (bits 8 to 0, and bit 9 from above), a negative one by an overdrive below it (bit 9 from below)
    found = run(tmp_path, offset_lsb, 10e-9)
    above = max(offset_lsb, 0.0)
    below = max(-offset_lsb, 0.0)
    assert above <= found["band_lsb"] <= max(above, RESOLUTION) + RESOLUTION
    assert above <= found["band9_above_lsb"] <= max(above, RESOLUTION) + RESOLUTION
    assert below <= found["band9_below_lsb"] <= max(below, RESOLUTION) + RESOLUTION
    assert found["wrong_decisions"] == 0


def test_decision_times_against_the_output_delay(tmp_path):
    # from the falling edge of CLK at which the plates step to OUT crossing VDDD / 2: tau ln 2 after IN
    # crosses the threshold, which it does within the 5 ns plate ramp
    tau = 200e-9
    found = run(tmp_path, 0.0, tau)
    hand_ns = tau * math.log(2) * 1e9
    for figure in ("decide_down_ns", "decide_up_ns", "decide_carry_ns"):
        assert hand_ns <= found[figure] <= hand_ns + 6, figure
    assert found["wrong_decisions"] == 0


def test_decision_slower_than_the_low_time_is_a_wrong_decision(tmp_path):
    # tau ln 2 = 1.04 us is past the 0.9 us low time: the first decision never crosses VDDD / 2 before the
    # latching edge, so it keeps the sentinel of 1 s and counts as wrong
    found = run(tmp_path, 0.0, 1.5e-6)
    assert found["decide_down_ns"] > 1e8
    assert found["wrong_decisions"] >= 1


def test_slow_decision_up_from_the_low_rest_state_is_wrong(tmp_path):
    # a listed miss at the 2 us clock, where the decision up came at 823 ns inside the 0.9 us window; at the
    # 1.6 us clock of make size the window is 0.72 us and the decision is counted wrong
    # 2 uV of offset puts the threshold 1 uV below the trip point, so OUT rests low as the comparator's does; the
    # decision that must raise OUT from there is the slow one
    found = run(tmp_path, -2e-6 / LSB, 1.5e-6)
    assert found["decide_up_ns"] > 1e8
    assert found["wrong_decisions"] >= 1
