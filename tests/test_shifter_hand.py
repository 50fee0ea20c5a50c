import json
import subprocess
from pathlib import Path

import pytest

from gigcap import corners, ngspice

ROOT = Path(__file__).resolve().parent.parent
HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"
SIZING = ROOT / "design" / "sar10.sizing.json"

# sg13_hv_nmos of 10 by 10 um with VGS = VDDA and drain, source and bulk at VSS, AC at 1 MHz at tt: 443.6 fF
GATE_F_PER_UM2 = 4.436e-15
# input edge of benches/shifter.sp
EDGE_S = 1e-9

POINTS = """* track line devices at the points of the delay estimate, and the gate capacitance of one device
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vhalf_gate half_gate 0 {{vddd/2}}
vin in_drain 0 {{vdd/2}}
vin_half in_half_drain 0 {{vdd/2}}
vlatch latch_drain 0 {{vdd/2}}
vout out_drain 0 {{vdd/2}}
xin in_drain vddd 0 0 sg13_hv_nmos {in_n}
xin_half in_half_drain half_gate 0 0 sg13_hv_nmos {in_n}
xlatch latch_drain 0 vdda vdda sg13_hv_pmos {latch_p}
xout out_drain 0 vdda vdda sg13_hv_pmos {out_p}
vgate gate 0 dc {{vdd}} ac 1
xgate 0 gate 0 0 sg13_hv_nmos w=10u l=10u ng=1
.control
op
let in_ua = abs(i(vin))*1e6
let in_half_ua = abs(i(vin_half))*1e6
let latch_ua = abs(i(vlatch))*1e6
let out_ua = abs(i(vout))*1e6
print in_ua in_half_ua latch_ua out_ua
ac lin 1 1meg 1meg
let gate_ff = mag(i(vgate))/(2*pi*1e6)*1e15
print gate_ff
.endc
"""


def card(size):
    return f"w={size['w']:g}u l={size['l']:g}u ng={size['ng']}"


def area(size):
    return size["w"] * size["l"]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    assert HDL21.exists(), "run make setup: .venv-hdl21 is missing"
    folder = tmp_path_factory.mktemp("shifter")
    devices = json.loads(SIZING.read_text())["levelshift"]["devices"]
    netlist = folder / "levelshift.spice"
    subprocess.run([str(HDL21), "-m", "gigcap.generators.levelshift", "--sizing", str(SIZING), "--out", str(netlist)],
                   cwd=ROOT, check=True)
    corner = corners.named("tt")
    points = ngspice.run(POINTS.format(in_n=card(devices["in_n"]), latch_p=card(devices["latch_p"]),
                                       out_p=card(devices["out_p"])), corner, folder / "points")
    bench = ngspice.run(ngspice.deck_body(ROOT / "benches" / "shifter.sp"), corner, folder / "bench", [netlist])
    return corner, devices, points, bench


def test_gate_capacitance_per_um2(typical):
    _, _, points, _ = typical
    measured = ngspice.need(points, "gate_ff")[0] * 1e-15 / 100.0
    assert measured == pytest.approx(GATE_F_PER_UM2, rel=0.01, abs=0)


def test_input_device_is_off_at_the_trigger(typical):
    # the delay runs from the input at VDDD/2, where in_n still conducts almost nothing (0.26 of 39.6 uA at tt), so
    # the latch node starts to fall only over the second half of the input edge
    _, _, points, _ = typical
    full, half = ngspice.need(points, "in_ua", "in_half_ua")
    assert half < 0.02 * full


def test_track_rise_against_hand_estimate(typical):
    corner, devices, points, bench = typical
    pull, latch, output = (value * 1e-6 for value in ngspice.need(points, "in_ua", "latch_ua", "out_ua"))
    assert pull > 2 * latch, "in_n must overcome the latch pmos"

    # track_xn carries the gates of the other latch pair and of the output inverter
    latch_node = GATE_F_PER_UM2 * sum(area(devices[name]) for name in ("latch_p", "latch_n", "out_n", "out_p"))
    # TRACK is unloaded in the bench, so the inverter drives its own drains, taken as equal to its gates
    output_node = GATE_F_PER_UM2 * (area(devices["out_n"]) + area(devices["out_p"]))
    half = corner.vdda / 2
    hand = EDGE_S / 2 + latch_node * half / (pull - latch) + output_node * half / output
    simulated = ngspice.need(bench, "up_track")[0]

    # tt: 0.50 ns of input edge, 11.5 fF at 39.6 - 7.4 uA for 0.59 ns and 3.5 fF at 46.2 uA for 0.13 ns give
    # 1.22 ns from the estimate, against 1.18 ns from benches/shifter.sp
    assert 0.7 <= simulated / hand <= 1.3, f"bench {simulated * 1e9:.2f} ns, hand {hand * 1e9:.2f} ns"
