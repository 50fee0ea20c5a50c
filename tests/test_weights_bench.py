import json
import os
import subprocess
from pathlib import Path

import pytest

from gigcap import corners, equations, ngspice, sizing

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
BITS = ("w9_lsb", "w8_lsb", "w7_lsb", "w6_lsb", "w5_lsb", "w4_lsb", "w3_lsb", "w2_lsb", "w1_lsb", "w0_lsb")
FIGURES = (*BITS, "wt_lsb", "attenuation", "carry_dnl_max_lsb", "carry_dnl_min_lsb", "cu_ff", "cu_lsb_side_ff",
           "cs_ff", "cpar_msb_ff", "cpar_lsb_ff")


def run(netlist, folder):
    values = ngspice.run(ngspice.deck_body(ROOT / "benches" / "weights.sp"), corners.named("tt"), folder, [netlist])
    return dict(zip(FIGURES, ngspice.need(values, *FIGURES)))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("weights")
    netlist = folder / "cdac.spice"
    subprocess.run([str(HDL21_PYTHON), "-m", "gigcap.generators.cdac", "--sizing", str(ROOT / "design" / "sar10.sizing.json"),
                    "--out", str(netlist)], cwd=ROOT, check=True)
    return run(netlist, folder / "run")


def assert_weights_follow_the_equations(found):
    """Each weight within 1 % of equations (1) to (4) fed with the capacitances that the same bench measured."""
    array = equations.nominal(found["cu_ff"] * 1e-15, found["cpar_msb_ff"] * 1e-15, found["cpar_lsb_ff"] * 1e-15,
                              bridge=found["cs_ff"] * 1e-15)
    vdda = corners.named("tt").vdda
    expected = equations.weights(array, vdda) / (vdda / 1024)
    for name, weight in zip(BITS, expected):
        assert found[name] == pytest.approx(weight, rel=0.01, abs=0), name
    assert found["attenuation"] == pytest.approx(abs(equations.attenuation(array)), rel=0.01, abs=0)


def test_weights_against_the_equations_with_the_measured_capacitances(schematic):
    assert_weights_follow_the_equations(schematic)


def test_capacitances_against_the_drawn_units(schematic, tmp_path):
    # the schematic has no wiring, so the units are the model's cap_cmim and the parasitics are the switches'
    found = schematic
    cdac = json.loads((ROOT / "design" / "sar10.sizing.json").read_text())["cdac"]
    side = cdac["unit"]["w"]
    densities = sizing.cmim_densities(corners.named("tt"), tmp_path, side)
    unit_ff = sizing.cmim_value(side, cdac["unit"]["l"], densities)
    bridge_ff = sizing.cmim_value(cdac["bridge"]["w"], cdac["bridge"]["l"], densities)
    assert found["cu_ff"] == pytest.approx(unit_ff, rel=1e-3, abs=0)
    assert found["cu_lsb_side_ff"] == pytest.approx(unit_ff, rel=1e-3, abs=0)
    assert found["cs_ff"] == pytest.approx(bridge_ff, rel=1e-3, abs=0)
    assert 0 < found["cpar_msb_ff"] < 50 and 0 < found["cpar_lsb_ff"] < 50


def test_carry_dnl_hand_value(schematic):
    # The bridge is sized for the C_par,LSB of the sizing file, which the schematic lacks, so the 32 LSB-side units
    # weigh 32 Cs / (Cs + 32 Cu) MSB units, heavy by h, and the code below the carry from 31 to 32 (bit 5 against
    # bits 4 to 0) is narrow by about 31 h LSB. Every carry above it repeats that excess, so they tie within 1e-3 LSB.
    found = schematic
    widths = [found[BITS[9 - bit]] - sum(found[BITS[9 - lower]] for lower in range(bit)) - 1 for bit in range(1, 10)]
    assert found["carry_dnl_min_lsb"] == pytest.approx(min(widths), abs=1e-6)
    assert found["carry_dnl_max_lsb"] == pytest.approx(max(widths), abs=1e-6)
    assert widths[4] == pytest.approx(found["carry_dnl_min_lsb"], abs=1e-3)
    heavy = 32 * found["cs_ff"] / (found["cs_ff"] + 32 * found["cu_lsb_side_ff"]) - 1
    assert widths[4] == pytest.approx(-31 * heavy, rel=0.1, abs=0)


def test_missing_array_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path / "nothing.spice", tmp_path / "run")


EXTRACTED = ROOT / "build" / "extracted" / "cdac.spice"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    # make parasitics (or signoff extract) writes this netlist once the array is laid out; CI runs it and this test
    # after the build
    if not EXTRACTED.exists():
        if os.environ.get("GIGCAP_LAYOUT") == "1":
            pytest.fail(f"{EXTRACTED} is missing although GIGCAP_LAYOUT=1")
        pytest.skip(f"{EXTRACTED} is not built (make parasitics; GIGCAP_LAYOUT=1 makes its absence a failure)")
    return run(EXTRACTED, tmp_path_factory.mktemp("extracted"))


def test_extracted_weights_against_the_equations(extracted):
    assert_weights_follow_the_equations(extracted)


def test_extracted_array_carries_its_wiring(extracted):
    # the drawn units keep their cap_cmim value, and each node gains the wiring that the schematic lacks
    found = extracted
    assert found["cu_ff"] == pytest.approx(found["cu_lsb_side_ff"], rel=2e-3, abs=0)
    assert 100 < found["cpar_msb_ff"] < 2000 and 100 < found["cpar_lsb_ff"] < 2000
