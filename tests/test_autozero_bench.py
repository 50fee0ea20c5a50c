"""The measurements of benches/autozero.sp on a stand-in comparator whose two loops are ideal second-order
ones of known damping, loaded by a small stand-in array, against the hand values of a step response."""
import math
from pathlib import Path

import pytest

from gigcap import corners, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
STANDIN = (CASES / "autozero_standin.sp").read_text()
ARRAY = CASES / "cdac_standin.sp"

# MSB node of the stand-in array at tt: 31 units on the MSB side and the bridge in series with the 32 units of
# the LSB side, one cap_cmim 20 um wide a bit at 1.5 fF/um2 and 40 aF/um of edge
#   18657.6 fF + 624.256 x 19260.8 / (624.256 + 19260.8) fF = 19262.3 fF
NODE_PF = 19.262
# the kick capacitors of the bench (100 fF on IN, 0.2 fF on in2) raise each loop's damping a little
KICK1 = math.sqrt((NODE_PF + 0.1) / NODE_PF)
KICK2 = math.sqrt(0.2502 / 0.25)


def overshoot_pct(zeta):
    """First undershoot of a second-order step response, in % of the step."""
    return 0.0 if zeta >= 1 else 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


# the stand-in loops ring at 1 MHz, drawn for the windows of a 2 us clock and three auto-zero cycles, so the
# bench runs them there whatever clock make size chose
CLOCK = {"tclk": 2e-6, "naz": 3}


def run(tmp_path, zeta1, zeta2):
    netlist = tmp_path / f"standin_{zeta1:g}_{zeta2:g}.sp"
    netlist.write_text(STANDIN.replace("ZETA1", f"{zeta1:g}").replace("ZETA2", f"{zeta2:g}"))
    values = ngspice.run(ngspice.deck_body(ROOT / "benches" / "autozero.sp"), corners.named("tt"),
                         tmp_path / f"run_{zeta1:g}_{zeta2:g}", [netlist, ARRAY], params=CLOCK)
    return dict(zip(("az", "az2", "res", "under"),
                    ngspice.need(values, "az_overshoot_pct", "az2_overshoot_pct", "az_residue_mv", "az_undershoot_mv")))


NODE_DECK = """* msb node of the stand-in array, both node switches open and every plate at ground
vdda vdda 0 {vdd}
xcdac in lsb 0 0 0 0 0 0 0 0 0 0 0 vdda 0 vdda 0 cdac
vbias bias 0 1.45
rbias bias in 1e12
iin 0 in dc 0 ac 1
.control
op
ac lin 1 1meg 1meg
let node_pf = 1e12/(2*pi*1e6*abs(v(in)))
print node_pf
.endc
"""


def test_hand_values():
    assert overshoot_pct(0.8) == pytest.approx(1.5165, rel=1e-3, abs=0)
    assert overshoot_pct(0.95) == pytest.approx(7.06e-3, rel=1e-2, abs=0)
    assert overshoot_pct(2.0) == 0.0
    bits = [1.5 * 20 * 20 * units + 0.08 * (20 + 20 * units) for units in (16, 8, 4, 2, 1)]
    lsb_side = sum(bits[:4]) + 2 * bits[4]
    bridge = 1.5 * 20 * 20.7 + 0.08 * 40.7
    assert (sum(bits) + bridge * lsb_side / (bridge + lsb_side)) / 1e3 == pytest.approx(NODE_PF, rel=1e-4, abs=0)


def test_standin_array_node_against_hand_value(tmp_path):
    # the switches' junctions add a few fF
    values = ngspice.run(NODE_DECK, corners.named("tt"), tmp_path / "node", [ARRAY])
    assert ngspice.need(values, "node_pf")[0] == pytest.approx(NODE_PF, rel=1e-3, abs=0)


@pytest.mark.parametrize("zeta1, zeta2", [(0.8, 0.95), (0.95, 0.8)])
def test_overshoot_of_each_loop_against_hand_value(tmp_path, zeta1, zeta2):
    found = run(tmp_path, zeta1, zeta2)
    assert found["az"] == pytest.approx(overshoot_pct(zeta1 * KICK1), rel=0.05, abs=0)
    assert found["az2"] == pytest.approx(overshoot_pct(zeta2 * KICK2), rel=0.05, abs=0)
    # the release from VDDA is a step of 3.3 - 1.45 V into the same loop
    assert found["under"] == pytest.approx(1850 * overshoot_pct(zeta1 * KICK1) / 100, rel=0.05, abs=0)


def test_overdamped_loops_read_zero_and_the_residue_of_the_slow_pole(tmp_path):
    found = run(tmp_path, 2.0, 2.0)
    assert found["az"] == 0.0 and found["az2"] == 0.0
    assert found["under"] == 0.0

    # IN starts 1.85 V above the trip point with no current in the inductor, and is read naz = 3 cycles (6 us) later
    # the 100 fF kick capacitor on IN lowers the natural frequency and raises the damping of the loop
    omega, zeta = 2 * math.pi * 1e6 / KICK1, 2.0 * KICK1
    s1, s2 = omega * (-zeta + math.sqrt(zeta ** 2 - 1)), omega * (-zeta - math.sqrt(zeta ** 2 - 1))
    t = CLOCK["naz"] * CLOCK["tclk"]
    hand_mv = 1.85e3 * (s2 * math.exp(s1 * t) - s1 * math.exp(s2 * t)) / (s2 - s1)
    assert found["res"] == pytest.approx(hand_mv, rel=0.05, abs=0)
    assert found["res"] > 0
