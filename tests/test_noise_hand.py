import json
import math
import subprocess
from pathlib import Path

import pytest

from gigcap import corners, ngspice, sizing
from gigcap.noise import BOLTZMANN, thermal_vn

ROOT = Path(__file__).resolve().parent.parent
HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"
SIZING = ROOT / "design" / "sar10.sizing.json"

OPERATING_POINT = """* inv1 at the frozen auto-zero point
xdut in out azn en enn vdda vddd vss comparator
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
ven en 0 {vdd}
venn enn 0 0
vazn azn 0 {vdd}
lfreeze1 in xdut.out1 1e9
lfreeze2 xdut.in2 xdut.out2 1e9
.control
op
let gm_n = @n.xdut.xmn1.nsg13_hv_nmos[gm]
let gm_p = @n.xdut.xmp1.nsg13_hv_pmos[gm]
let n_n = 1 + @n.xdut.xmn1.nsg13_hv_nmos[gmb]/gm_n
let n_p = 1 + @n.xdut.xmp1.nsg13_hv_pmos[gmb]/gm_p
print gm_n gm_p n_n n_p
.endc
"""


def test_thermal_vn_hand_value():
    # 4kT (2/3) / 100 uS over 1 MHz at 27 C: 4 x 4.144e-21 x 0.6667 / 1e-4 x 1e6 = 1.105e-10 V2
    assert thermal_vn(50e-6, 50e-6, 1.0, 1.0, 1.0, 1e6 + 1.0) == pytest.approx(math.sqrt(1.105e-10), rel=1e-3, abs=0)


def test_thermal_vn_refuses_bad_input():
    for args in [(0, 1e-5, 1, 1, 1e3, 1e6), (1e-5, 1e-5, 0.9, 1, 1e3, 1e6), (1e-5, 1e-5, 1, 1, 1e6, 1e3)]:
        with pytest.raises(ValueError):
            thermal_vn(*args)


@pytest.fixture(scope="module")
def typical_runs(tmp_path_factory):
    assert HDL21.exists(), "run make setup: .venv-hdl21 is missing"
    folder = tmp_path_factory.mktemp("noise")
    netlists = [folder / f"{cell}.spice" for cell in ("comparator", "cdac")]
    for netlist in netlists:
        subprocess.run([str(HDL21), "-m", f"gigcap.generators.{netlist.stem}", "--sizing", str(SIZING), "--out",
                        str(netlist)], cwd=ROOT, check=True)
    corner = corners.named("tt")
    point = ngspice.run(OPERATING_POINT, corner, folder / "op", netlists[:1])
    bench = ngspice.run(ngspice.deck_body(ROOT / "benches" / "noise.sp"), corner, folder / "noise", netlists)
    return corner, point, bench


def test_decision_noise_against_thermal_and_flicker_hand_calculation(typical_runs):
    corner, point, bench = typical_runs
    gm_n, gm_p, n_n, n_p = ngspice.need(point, "gm_n", "gm_p", "n_n", "n_p")
    low, high = sizing.noise_band(json.loads(SIZING.read_text())["clock_hz"])
    thermal = thermal_vn(gm_n, gm_p, n_n, n_p, low, high, corner.temp)
    # the bench's 1 kHz spot density integrated as a 1/f slope over the band
    flicker = ngspice.need(bench, "sv_1k_nv")[0] * 1e-9 * math.sqrt(1e3 * math.log(high / low))
    hand = math.hypot(thermal, flicker)
    simulated = ngspice.need(bench, "vn_decision_uv")[0] * 1e-6

    # the pmos flicker falls a little faster than 1/f (slope 1.15) and inv2 adds a little
    assert 0.85 <= simulated / hand <= 1.3, f"bench {simulated * 1e6:.2f} uV, hand {hand * 1e6:.2f} uV"


def test_white_density_against_thermal_hand_calculation(typical_runs):
    corner, point, bench = typical_runs
    gm_n, gm_p, n_n, n_p = ngspice.need(point, "gm_n", "gm_p", "n_n", "n_p")
    hand = thermal_vn(gm_n, gm_p, n_n, n_p, 1e6, 1e6 + 1, corner.temp)
    simulated = ngspice.need(bench, "sv_2meg_nv")[0] * 1e-9

    # at 2 MHz flicker noise and inv2 add only a few percent to the channel noise of inv1
    assert 1.0 <= simulated / hand <= 1.25, f"bench {simulated * 1e9:.2f} nV/rtHz, hand {hand * 1e9:.2f} nV/rtHz"
    assert ngspice.need(bench, "sv_1k_nv")[0] > 3 * ngspice.need(bench, "sv_2meg_nv")[0]


def msb_node(cdac):
    """MSB node of the schematic array (F): 31 units and the bridge in series with the 32 units of the LSB side, at
    1.5 fF/um2 and 40 aF/um of edge."""
    def cmim(size):
        return (1.5 * size["w"] * size["l"] + 0.08 * (size["w"] + size["l"])) * 1e-15
    unit, bridge = cmim(cdac["unit"]), cmim(cdac["bridge"])
    return 31 * unit + bridge * 32 * unit / (bridge + 32 * unit)


def test_msb_node_hand_value():
    # 20.2 um units and a 20.2 by 21.9 um bridge: 31 x 615.29 fF + 666.94 x 19689.3 / 20356.2 fF = 19.719 pF
    assert msb_node({"unit": {"w": 20.2, "l": 20.2}, "bridge": {"w": 20.2, "l": 21.9}}) == pytest.approx(
        19.719e-12, rel=1e-4, abs=0)
    # kT/C at 27 C: sqrt(1.380649e-23 x 300.15 / 19.719e-12) = 14.50 uV
    assert math.sqrt(BOLTZMANN * 300.15 / 19.719e-12) == pytest.approx(14.50e-6, rel=1e-3, abs=0)


def test_held_noise_against_kt_over_c(typical_runs):
    corner, _, bench = typical_runs
    kt_over_c = math.sqrt(BOLTZMANN * (corner.temp + 273.15) / msb_node(json.loads(SIZING.read_text())["cdac"]))
    held = ngspice.need(bench, "vn_held_uv")[0] * 1e-6

    # the excess noise of inv1, the switch and flicker above 8 kHz put the held noise a little above kT/C
    assert 0.85 <= held / kt_over_c <= 1.35, f"bench {held * 1e6:.2f} uV, kT/C {kt_over_c * 1e6:.2f} uV"


def test_total_is_the_root_sum_of_squares(typical_runs):
    _, _, bench = typical_runs
    decision, held, held2, total = ngspice.need(bench, "vn_decision_uv", "vn_held_uv", "vn_held2_uv", "vn_in_uv")
    assert total == pytest.approx(math.sqrt(decision ** 2 + held ** 2 + held2 ** 2), rel=1e-5, abs=0)
    assert held2 < 0.2 * held
