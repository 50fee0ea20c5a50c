import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gigcap.generators import sarlogic_gates
from gigcap.generators.sarlogic import NetlistError, read_verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
ROUTED = ROOT / "build" / "sarlogic" / "results" / "ihp-sg13g2" / "sarlogic" / "base" / "6_final.v"

PERIOD = 1.6e-6
VDDD = 1.2
CODES = [0, 255, 256, 511, 512, 1023]
STARTS = [5e-6 + index * 40e-6 for index in range(len(CODES))]
ABORTED_CODE, ABORT_START = 700, 245e-6
# PD in the low phase of the bit 4 trial, with CLK stopped at once and started again in a low phase
PD_HIGH, CLOCK_BACK, RESTART, PD_LOW, LAST_CODE = 267.6e-6, 280.4e-6, 286e-6, 290e-6, 300
STOP = 345e-6
SIGNALS = ["clk", "start", "pd", "eoc", "comp_en", "az", "msb_hold", "lsb_reset", "track",
           *(f"p{bit}" for bit in range(9, -1, -1)), *(f"d{bit}" for bit in range(9, -1, -1))]


def convert(netlist, out):
    ports, instances = read_verilog(netlist)
    text, _ = sarlogic_gates.gates(ports, instances, str(netlist))
    out.write_text(text)
    return out


def deck(gates, data):
    """One conversion for each code, then an abort by PD with CLK stopped and START held through the release."""
    code_points, start_points = [(0, CODES[0] + 0.5)], [(0, 0)]
    for start, code in zip(STARTS + [ABORT_START], CODES + [ABORTED_CODE]):
        code_points += [(start - 2e-6, code_points[-1][1]), (start - 2e-6 + 1e-9, code + 0.5)]
        start_points += [(start, 0), (start + 1e-9, VDDD), (start + 3e-6, VDDD), (start + 3e-6 + 1e-9, 0)]
    code_points += [(PD_HIGH + 10e-6, ABORTED_CODE + 0.5), (PD_HIGH + 10e-6 + 1e-9, LAST_CODE + 0.5)]
    start_points += [(RESTART, 0), (RESTART + 1e-9, VDDD), (STOP - 10e-6, VDDD), (STOP - 10e-6 + 1e-9, 0)]
    pwl = lambda points: " ".join(f"{time:.9g} {value:.9g}" for time, value in points)
    weights = "+".join(f"v(p{bit})*{2 ** bit}" for bit in range(10))
    return f"""sarlogic_gates against a comparator model
.include {gates}
vdd vddd 0 {VDDD}
vfree free 0 pulse(0 {VDDD} {PERIOD / 2} 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})
bclk clk 0 v = v(free) * ((time < {PD_HIGH}) || (time > {CLOCK_BACK}) ? 1 : 0)
vpd pd 0 pwl(0 0 0.3u 0 0.301u {VDDD} 2u {VDDD} 2.001u 0 {PD_HIGH} 0 {PD_HIGH + 1e-9} {VDDD} {PD_LOW} {VDDD} {PD_LOW + 1e-9} 0)
vstart start 0 pwl({pwl(start_points)})
vcode code 0 pwl({pwl(code_points)})
bcomp comp 0 v = (v(code) - ({weights})/{VDDD}) > 0 ? {VDDD} : 0
x1 clk start pd comp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc comp_en az msb_hold lsb_reset track
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 vddd 0 sarlogic_gates
.control
tran 2n {STOP}
wrdata {data} {" ".join(f"v({name})" for name in SIGNALS)}
.endc
.end
"""


def simulate(gates, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    data = folder / "waves.txt"
    (folder / "run.sp").write_text(deck(gates, data))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and data.exists(), done.stdout[-2000:] + done.stderr[-2000:]
    table = np.loadtxt(data)
    return table[:, 0], {name: table[:, 2 * index + 1] > VDDD / 2 for index, name in enumerate(SIGNALS)}


def edges(time, level, sense=None):
    """Times of the crossings of a logic level, rising (+1) or falling (-1) or both."""
    step = np.diff(level.astype(int))
    picked = np.nonzero(step if sense is None else step == sense)[0]
    return [(float(time[index + 1]), int(step[index])) for index in picked]


def code_at(time, waves, moment):
    index = np.searchsorted(time, moment)
    return sum(int(waves[f"d{bit}"][index]) << bit for bit in range(10))


def expected_edges(code):
    """Edges of each control in half periods after the rising edge that starts the reset cycle, from the
    conversion table. Bit b is decided at the rising edge 2 (16 - b) and raised at the falling edge after the
    decision of bit b + 1, bit 9 at the last falling edge of the auto-zero. A rejected bit 0 falls with the rest
    at the end."""
    table = {"comp_en": [(0, 1), (32, -1)], "lsb_reset": [(1, -1), (32, 1)], "track": [(2, 1), (12, -1)],
             "msb_hold": [(3, -1), (32, 1)], "az": [(3, 1), (11, -1)], "eoc": [(32, 1)]}
    for bit in range(10):
        decided = 2 * (16 - bit)
        kept = code >> bit & 1 or bit == 0
        table[f"p{bit}"] = [(11 if bit == 9 else decided - 1, 1), (33 if kept else decided, -1)]
    return table


def observed_edges(time, waves, reset, names):
    found = {}
    for name in names:
        found[name] = []
        for moment, sense in edges(time, waves[name]):
            if reset - PERIOD / 4 < moment < reset + 16.9 * PERIOD:
                half = round((moment - reset) / (PERIOD / 2))
                # every control follows its clock edge by the gate and flip-flop delays only
                assert 0 < moment - (reset + half * PERIOD / 2) < 5e-9, f"{name} at {moment} is off its edge"
                found[name].append((half, sense))
    return found


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    if not ROUTED.exists():
        if os.environ.get("GIGCAP_LAYOUT") == "1":
            pytest.fail(f"{ROUTED} is missing although GIGCAP_LAYOUT=1")
        pytest.skip(f"{ROUTED} is not built (make sarlogic; GIGCAP_LAYOUT=1 makes its absence a failure)")
    folder = tmp_path_factory.mktemp("gates")
    return simulate(convert(ROUTED, folder / "sarlogic_gates.spice"), folder)


def test_codes_of_the_comparator_model(routed):
    time, waves = routed
    eoc = [moment for moment, _ in edges(time, waves["eoc"], 1)]
    codes = [code_at(time, waves, moment + 5e-9) for moment in eoc]
    assert codes == CODES + [LAST_CODE]


def test_every_edge_follows_the_conversion_table(routed):
    time, waves = routed
    clock = [moment for moment, _ in edges(time, waves["clk"], 1)]
    for start, code in zip(STARTS, CODES):
        # START passes two synchroniser flip-flops, so the reset cycle begins at the third rising edge
        reset = [moment for moment in clock if moment > start][2]
        expected = expected_edges(code)
        found = observed_edges(time, waves, reset, expected)
        for name in expected:
            if name == "eoc":
                found[name] = [edge for edge in found[name] if edge[1] > 0]
            assert found[name] == expected[name], f"{name} at code {code}"


def test_pd_with_clock_stopped_clears_controls_and_holds_plates(routed):
    time, waves = routed
    after = np.searchsorted(time, PD_HIGH + 5e-9)
    before = np.searchsorted(time, PD_HIGH - 5e-9)
    assert not waves["comp_en"][after] and not waves["az"][after] and not waves["eoc"][after]
    assert waves["msb_hold"][after] and waves["lsb_reset"][after]
    assert waves["comp_en"][before] and not waves["msb_hold"][before]
    window = (time > PD_HIGH - 5e-9) & (time < PD_LOW)
    for name in ["track", *(f"p{bit}" for bit in range(10))]:
        assert not edges(time[window], waves[name][window]), f"{name} moved in power-down"
    # bits 9 to 5 of 700 accepted or rejected before the abort, bit 4 on trial
    plates = sum(int(waves[f"p{bit}"][after]) << bit for bit in range(10))
    assert plates == (ABORTED_CODE & 0b1111100000) | 1 << 4


def test_start_held_through_release_starts_one_conversion(routed):
    time, waves = routed
    late = [moment for moment, _ in edges(time, waves["comp_en"], 1) if moment > PD_LOW]
    assert len(late) == 1
    eoc = [moment for moment, _ in edges(time, waves["eoc"], 1) if moment > PD_LOW]
    assert len(eoc) == 1 and code_at(time, waves, eoc[0] + 5e-9) == LAST_CODE


def test_toy_netlist_cells_by_hand(tmp_path):
    ports, instances = read_verilog(CASES / "sarlogic_gates_toy.v")
    text, count = sarlogic_gates.gates(ports, instances, "toy")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("a_")}
    assert lines["a_flop_0"] == "a_flop_0 n_pd_n i_flop_t0 inverter"
    assert lines["a_flop_1"] == "a_flop_1 n_comp n_clk NULL i_flop_t0 n_held NULL flop"
    assert lines["a_gate_eoc_1"] == "a_gate_eoc_1 [i_gate_eoc_t0 n_held] n_eoc nand"
    assert lines["a_tie_0"] == "a_tie_0 n_high high"
    # inverter, flip-flop, nand2b of two, mux2 of five, tie and 24 buffers
    assert count == 1 + 2 + 2 + 5 + 1 + 24


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="no XSPICE form for sg13g2_sdfbbp_1"):
        sarlogic_gates.kind("sg13g2_sdfbbp_1")
    assert sarlogic_gates.kind("sg13g2_nand2b_1") == "nand2b" and sarlogic_gates.kind("sg13g2_tiehi") == "tiehi"


@pytest.mark.parametrize("edit, says", [
    (("(.A(pd), .Y(pd_n))", "(.Y(pd_n))"), "input A of invert"),
    (("sg13g2_buf_1 b_az (.A(held), .X(az));", "sg13g2_buf_1 b_az (.A(held), .X(track));"), "track is driven"),
    (("sg13g2_buf_1 b_d0 (.A(held), .X(d[0]));", ""), "d[0] are not driven"),
    (("sg13g2_inv_1 invert (.A(pd), .Y(pd_n));", ""), "pd_n are read but never driven"),
    (("output track;", "output track;\n output spare;"), "extra ['spare']"),
])
def test_broken_netlist_fails(tmp_path, edit, says):
    text = (CASES / "sarlogic_gates_toy.v").read_text()
    assert edit[0] in text
    path = tmp_path / "toy.v"
    path.write_text(text.replace(edit[0], edit[1]))
    ports, instances = read_verilog(path)
    with pytest.raises(NetlistError, match=says.replace("[", r"\[").replace("]", r"\]")):
        sarlogic_gates.gates(ports, instances, "toy")


def test_command_removes_a_stale_output(tmp_path):
    out = tmp_path / "gates.spice"
    out.write_text("stale")
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "gigcap.generators.sarlogic_gates",
                           "--netlist", str(tmp_path / "none.v"), "--out", str(out)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 1 and not out.exists()
