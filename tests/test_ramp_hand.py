import json
from pathlib import Path

import pytest

from gigcap import corners, drivers, ngspice, sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sar10.sizing.json"

RAMP = """* gate_rise ramp device charging its cap_cmim from 0 V, gate at VSS
vdda vdda 0 {{vdd}}
xramp top 0 vdda vdda sg13_hv_pmos w={w:g}u l={l:g}u ng={ng}
xcap top 0 cap_cmim w={side:g}u l={side:g}u
.ic v(top)=0
.control
tran 1n {stop:g} uic
meas tran t10 when v(top)={low:g} rise=1
meas tran t50 when v(top)={middle:g} rise=1
meas tran t90 when v(top)={high:g} rise=1
let rise_ns = (t90 - t10)*1e9
let lower_half_ns = (t50 - t10)*1e9
print rise_ns lower_half_ns
.endc
"""


@pytest.fixture(scope="module")
def typical_ramp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp")
    ramp = json.loads(SIZING.read_text())["switches"]["ramps"]["gate_rise"]
    device, cap = ramp["device"], ramp["cap"]
    assert cap["w"] == cap["l"], "the ramp capacitors are square"
    corner = corners.named("tt")

    current = drivers.saturation_current(corner, folder, device)
    densities = sizing.cmim_densities(corner, folder, cap["w"])
    full_swing = drivers.ramp_time(cap["w"], current, corner.vdda, densities)
    deck = RAMP.format(w=device["w"], l=device["l"], ng=device["ng"], side=cap["w"], stop=4 * full_swing,
                       low=0.1 * corner.vdda, middle=0.5 * corner.vdda, high=0.9 * corner.vdda)
    simulated = ngspice.run(deck, corner, folder / "transient")
    return current, full_swing, simulated


def test_hand_estimate_matches_the_committed_prediction(typical_ramp):
    current, full_swing, _ = typical_ramp
    estimate = json.loads(SIZING.read_text())["predictions"]["ramps"]["estimate"]["tt"]
    assert current * 1e6 == pytest.approx(estimate["gate_rise_isat_ua"], rel=1e-3, abs=0)
    assert full_swing * 1e9 == pytest.approx(estimate["gate_rise_ns"], rel=1e-3, abs=0)


def test_rise_against_hand_estimate(typical_ramp):
    _, full_swing, simulated = typical_ramp
    hand = 0.8 * full_swing
    rise = ngspice.need(simulated, "rise_ns")[0] * 1e-9

    # tt, 16 um cap_cmim and 3.012 uA: hand 0.8 x 423.6 ns = 338.9 ns, simulated 10 to 90 % 426.2 ns. The device
    # leaves saturation as the top plate nears VDDA, so the upper half of the rise is slower than the hand figure.
    assert 0.65 <= rise / hand <= 1.35, f"simulated {rise * 1e9:.1f} ns, hand {hand * 1e9:.1f} ns"
    assert rise >= hand


def test_lower_half_at_the_saturation_current(typical_ramp):
    _, full_swing, simulated = typical_ramp
    hand = 0.4 * full_swing
    lower = ngspice.need(simulated, "lower_half_ns")[0] * 1e-9

    # tt: hand 0.4 x 423.6 ns = 169.4 ns, simulated 10 to 50 % 170.1 ns
    assert lower / hand == pytest.approx(1.0, rel=0.05, abs=0), (
        f"simulated {lower * 1e9:.1f} ns, hand {hand * 1e9:.1f} ns")
