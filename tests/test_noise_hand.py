import math
import subprocess
from pathlib import Path

import pytest

from gigcap import corners, ngspice
from gigcap.noise import thermal_vn

ROOT = Path(__file__).resolve().parent.parent
HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"

OPERATING_POINT = """* inv1 at the frozen auto-zero point
xdut in out azn en enn vdda vddd vss comparator
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
ven en 0 {vdd}
venn enn 0 0
vazn azn 0 {vdd}
carray in 0 19p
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
    assert thermal_vn(50e-6, 50e-6, 1.0, 1.0, 1.0, 1e6 + 1.0) == pytest.approx(math.sqrt(1.105e-10), rel=1e-3)


def test_thermal_vn_refuses_bad_input():
    for args in [(0, 1e-5, 1, 1, 1e3, 1e6), (1e-5, 1e-5, 0.9, 1, 1e3, 1e6), (1e-5, 1e-5, 1, 1, 1e6, 1e3)]:
        with pytest.raises(ValueError):
            thermal_vn(*args)


def test_noise_bench_against_thermal_hand_calculation(tmp_path):
    assert HDL21.exists(), "run make setup: .venv-hdl21 is missing"
    netlist = tmp_path / "comparator.spice"
    subprocess.run([str(HDL21), "-m", "gigcap.generators.comparator", "--sizing", str(ROOT / "design" / "sar10.sizing.json"),
                    "--out", str(netlist)], cwd=ROOT, check=True)
    corner = corners.named("tt")

    point = ngspice.run(OPERATING_POINT, corner, tmp_path / "op", [netlist])
    gm_n, gm_p, n_n, n_p = ngspice.need(point, "gm_n", "gm_p", "n_n", "n_p")
    hand = thermal_vn(gm_n, gm_p, n_n, n_p, 8e3, 500e3, corner.temp)

    bench = ngspice.run(ngspice.deck_body(ROOT / "benches" / "noise.sp"), corner, tmp_path / "noise", [netlist])
    simulated = ngspice.need(bench, "vn_in_uv")[0] * 1e-6

    # the bench adds flicker noise and inv2, so it lies somewhat above the channel noise of inv1 alone
    assert 1.0 <= simulated / hand <= 1.5, f"bench {simulated * 1e6:.2f} uV, hand {hand * 1e6:.2f} uV"
