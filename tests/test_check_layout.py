import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "gigcap" / "checks" / "layout.py"
CASES = ROOT / "tests" / "cases" / "cdac_layouts.py"
BUILT = ROOT / "build" / "gds" / "cdac.gds"
WORKERS = 2

RULES = ["layers", "rule 1 matrix", "rule 1 ring", "rule 2 centroid", "rule 2 centre cells", "counts",
         "rule 3 bottom plates", "rule 4 top plates", "nets", "rule 5 guard lines", "rule 5 shield",
         "rule 6 port labels"]

# variant: rules that must fail, and a text that one of them must show
FAILING = {
    "ring_one_missing": ({"rule 1 ring", "counts"}, "ring position (8, 5) at (272.000, 170.000) um is empty"),
    "ring_corner_missing": ({"rule 1 ring", "counts"}, "ring position (-1, -1)"),
    "ring_missing": ({"rule 1 ring", "counts"}, "36 of 36 positions empty"),
    "ring_bottom_on_port": ({"rule 1 ring", "rule 2 centroid", "counts", "rule 4 top plates"},
                            "ring dummy cell (-1, 2) at (-34.000, 68.000) um has its bottom plate on P9"),
    "ring_top_on_msb": ({"rule 1 ring", "rule 4 top plates"}, "cell (-1, 4) at (-34.000, 136.000) um has its top "
                                                              "plate on MSB"),
    "ring_label_missing": ({"rule 1 ring", "counts", "rule 3 bottom plates"}, "bottom plate on no label"),
    "centroid_p6_0.110": ({"rule 2 centroid"}, "worst P6 0.110 um"),
    "centroid_p6_0.101": ({"rule 2 centroid"}, "worst P6 0.101 um"),
    "centroid_p9_0.110": ({"rule 2 centroid"}, "worst P9 0.110 um"),
    "centroid_p8_y_0.110": ({"rule 2 centroid"}, "worst P8 0.110 um from the centre (dx 0.000, dy -0.110 um"),
    "centroid_p6_0.110_p9_0.050": ({"rule 2 centroid"}, "worst P6 0.110 um"),
    "centroid_p6_0.050_p9_0.110": ({"rule 2 centroid"}, "worst P9 0.110 um"),
    "centre_p5_out": ({"rule 2 centre cells"}, "P5, spare not there"),
    "centre_p0_out": ({"rule 2 centre cells"}, "P0, PT not there"),
    "no_shield": ({"rule 5 shield"}, "no TopMetal2 with a VSS label"),
    # 0.01 um of the 346.12 um MSB spine, from -17.5 um to 328.62 um
    "shield_short": ({"rule 5 shield"}, "3.461 um2"),
    "shield_unlabelled": ({"rule 5 shield"}, "no TopMetal2 with a VSS label"),
    "shield_floating": ({"rule 5 shield"}, "has no TopVia2 to TopMetal1"),
    "shield_on_msb": ({"nets", "rule 5 guard lines", "rule 5 shield"}, "MSB and VSS are joined"),
    "guard_removed": ({"rule 5 guard lines"}, "longest 346.120 um"),
    "guard_gap_5.01": ({"rule 5 guard lines"}, "longest 346.120 um"),
    "guard_open_5.01": ({"rule 5 guard lines"}, "longest 5.010 um"),
    "lsb_rail_removed": ({"rule 5 guard lines"}, "stretches of LSB edge face no VSS"),
    "other_net_4.99": ({"rule 5 guard lines"}, "faces other metal 4.990 um away"),
    "other_nets_4.5_4.8": ({"rule 5 guard lines"}, "at (-50.080, 68.000) um faces other metal 4.500 um away"),
    "other_nets_4.8_4.5": ({"rule 5 guard lines"}, "at (-50.080, 204.000) um faces other metal 4.500 um away"),
    "guard_cuts_6_8": ({"rule 5 guard lines"}, "2 stretches of MSB edge face no VSS within 5.0 um, longest 8.000 um "
                                               "from (-50.080, 204.000)"),
    "guard_cuts_8_6": ({"rule 5 guard lines"}, "2 stretches of MSB edge face no VSS within 5.0 um, longest 8.000 um "
                                               "from (-50.080, 68.000)"),
    "label_missing_port": ({"rule 2 centroid", "counts", "rule 3 bottom plates"}, "P9 15 (netlist 16)"),
    "label_missing_msb": ({"counts", "rule 4 top plates", "nets", "rule 5 guard lines", "rule 5 shield",
                           "rule 6 port labels"}, "bridge 0 (netlist 1)"),
    "bridge_dummy_missing": ({"counts"}, "bridge dummies 1 (netlist 2)"),
    "bridge_dummy_unlabelled": ({"counts", "rule 3 bottom plates"},
                                "bridge dummy at (153.000, 306.850) um has Metal5 with no label"),
    "bridge_dummy_apart": ({"rule 4 top plates"}, "bridge dummy at (51.000, 306.850) um is not beside the bridge"),
    "bridge_via_missing": ({"rule 4 top plates"}, "has no TopVia1 from its Metal5 to LSB TopMetal1"),
    "vmim_missing": ({"rule 4 top plates"}, "unit cell (2, 5) at (68.000, 170.000) um has no Vmim"),
    # the ring row -1 ends at -34 - 10.1 um
    "label_on_south_edge": ({"rule 3 bottom plates"}, "label P9 at (-12.750, -44.100) um is not south of the "
                                                      "capacitors"),
    "pad_label_off_metal": ({"rule 6 port labels"}, "MSBINITN on Metal1 at (-32.500, -54.700) um has no Metal1 "
                                                    "under it"),
    "pad_missing": ({"rule 6 port labels"}, "no label on metal for VDDA"),
    "stray_ground_label": ({"rule 6 port labels"}, "VSS on Metal1 at (-14.000, -54.700) um has no Metal1 under it"),
    "shield_on_vdda": ({"nets", "rule 5 guard lines", "rule 5 shield"}, "reaches TopMetal1 of VDDA and VSS"),
    "bridge_size_in_ring": ({"rule 1 ring", "counts", "rule 4 top plates"},
                            "bridge-size capacitor at (272.000, 102.000) um lies inside the ring"),
    "unlabelled_metal_4.99": ({"rule 5 guard lines"}, "MSB TopMetal1 at (-50.080, 136.000) um faces other metal "
                                                      "4.990 um away"),
    "odd_mim": ({"layers"}, "MIM rectangle of 10.000 x 10.000 um at (405.000, 405.000) um"),
    "label_in_subcell": ({"layers"}, "102 labels on 67/25 (P0, P1, P2) sit in subcell cdac_array, not in cdac"),
    "no_mim": (set(RULES) - {"nets", "rule 5 guard lines", "rule 5 shield", "rule 6 port labels"},
               "no MIM (36/0) shapes in cdac"),
    "slit_over_msb": ({"rule 5 shield"}, "2.800 um2 of MSB and LSB TopMetal1 not under grounded TopMetal2"),
    "wire_cut": ({"rule 2 centroid", "counts", "rule 3 bottom plates"}, "P9 15 (netlist 16)"),
    "unknown_label": ({"layers", "rule 2 centroid", "counts", "rule 3 bottom plates", "nets"},
                      "label P10 on 67/25"),
}

# variant: rule and the figure it must report while every rule passes
PASSING = {
    "centroid_p6_0.090": ("rule 2 centroid", "worst P6 0.090 um"),
    "centroid_p6_0.100": ("rule 2 centroid", "worst P6 0.100 um"),
    "centroid_p9_0.090": ("rule 2 centroid", "worst P9 0.090 um"),
    "centroid_p8_y_0.090": ("rule 2 centroid", "worst P8 0.090 um"),
    "centroid_p6_0.090_p9_0.050": ("rule 2 centroid", "worst P6 0.090 um"),
    "centroid_p6_0.050_p9_0.090": ("rule 2 centroid", "worst P9 0.090 um"),
    "guard_gap_4.99": ("rule 5 guard lines", "MSB nearest other net 6.420 um"),
    "guard_gap_5.00": ("rule 5 guard lines", "MSB nearest other net 6.420 um"),
    "guard_open_4.99": ("rule 5 guard lines", "longest unguarded stretch 4.990 um"),
    "guard_open_5.00": ("rule 5 guard lines", "longest unguarded stretch 5.000 um"),
    "other_net_5.01": ("rule 5 guard lines", "MSB nearest other net 5.010 um"),
    "other_net_5.00": ("rule 5 guard lines", "MSB nearest other net 5.000 um"),
    "label_below_south_edge": ("rule 3 bottom plates", "south of y = -44.100 um"),
    "shield_flush": ("rule 5 shield", "under 1 grounded TopMetal2 plate"),
    "hierarchical": ("layers", "103 MIM rectangles"),
    "slit_over_ground": ("rule 5 shield", "under 1 grounded TopMetal2 plate"),
    "wire_bridged_on_metal4": ("counts", "P9 16, P8 8"),
    "offsets_p6_0.180_p9_0.100": ("rule 1 matrix", "largest offset from the grid 0.180 um"),
}

# run: file name in the case folder (None for none given) and text of the input failure
UNREADABLE = {
    "missing": ("absent.gds", "absent.gds: no such file"),
    "garbled": ("garbled.gds", "not a GDS stream"),
    "empty": ("empty.gds", "not a GDS stream"),
    "truncated": ("truncated.gds", "the GDS cannot be read (Unexpected end-of-file"),
    "renamed": ("renamed.gds", "no cell cdac (top cells: cdac_old)"),
    "no_argument": (None, "no GDS given"),
}


def klayout():
    path = shutil.which("klayout")
    assert path, "klayout is not on PATH, so the layout check cannot run"
    return path


def run_check(gds, netlist=None):
    command = [klayout(), "-zz", "-r", str(CHECK)]
    if gds is not None:
        command += ["-rd", f"gds={gds}"]
    if netlist is not None:
        command += ["-rd", f"netlist={netlist}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    lines = {}
    for line in result.stdout.splitlines():
        status, _, rest = line.partition(" ")
        if status in ("PASS", "FAIL"):
            name, _, text = rest.partition(": ")
            lines[name] = (status, text)
    return {"code": result.returncode, "lines": lines, "output": result.stdout + result.stderr}


@pytest.fixture(scope="session")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("cdac_layouts")
    made = subprocess.run([klayout(), "-zz", "-r", str(CASES), "-rd", f"out={path}"], capture_output=True,
                          text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    return path


@pytest.fixture(scope="session")
def results(folder):
    netlist = folder / "cdac.spice"
    text = netlist.read_text()
    (folder / "smaller.spice").write_text(text.replace("w=20.2u l=20.2u", "w=20u l=20u"))
    (folder / "broken.spice").write_text(text.replace("xcbridge MSB LSB cap_cmim w=20.2u l=21.9u",
                                                      "xcbridge MSB LSB cap_cmim w=20.2u"))
    runs = {name: (folder / f"{name}.gds", netlist) for name in ["good", *FAILING, *PASSING]}
    runs.update({name: (None if file is None else folder / file, netlist)
                 for name, (file, _) in UNREADABLE.items()})
    runs["no_netlist"] = (folder / "good.gds", folder / "absent.spice")
    runs["broken_netlist"] = (folder / "good.gds", folder / "broken.spice")
    runs["smaller_units"] = (folder / "good.gds", folder / "smaller.spice")
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run_check, *arguments) for name, arguments in runs.items()}
    return {name: future.result() for name, future in futures.items()}


def failing(result):
    return {name for name, (status, _) in result["lines"].items() if status == "FAIL"}


def test_correct_array_passes_every_rule(results):
    result = results["good"]
    assert result["code"] == 0, result["output"]
    assert list(result["lines"]) == RULES
    assert not failing(result)
    lines = {name: text for name, (_, text) in result["lines"].items()}
    assert "pitch of 34.000 um, largest offset from the grid 0.000 um" in lines["rule 1 matrix"]
    assert "36 of 36 positions" in lines["rule 1 ring"]
    assert "P9 16, P8 8, P7 4, P6 2, P5 1, P4 16, P3 8, P2 4, P1 2, P0 1, PT 1, spare 1, ring 36, bridge 1, " \
           "bridge dummies 2" in lines["counts"]
    assert lines["rule 2 centre cells"] == "PT (3, 3), P5 (3, 4), spare (4, 3), P0 (4, 4)"
    # 34 um pitch less the 10.1 um half unit and the 0.6 um rim, below the ring row at -34 um
    assert "south of y = -44.100 um" in lines["rule 3 bottom plates"]
    # nearest LSB plate to an MSB line across a rail: 3.0 + 1.0 + 2.42 um; longest open stretch the 3.0 um
    # between a plate and its rail beside a stub
    assert lines["rule 5 guard lines"].count("nearest other net 6.420 um, longest unguarded stretch 3.000 um") == 2


def test_shield_area_matches_the_drawn_nets(results):
    text = results["good"]["lines"]["rule 5 shield"][1]
    plate, stub = 20.16, 2.0 * 6.42
    plates = 63 * plate ** 2 + 20.16 * 21.86
    stubs = 64 * stub
    lines = 5 * 299.16 + 171.08 + 4 * 299.16 + 171.08
    spines = 346.12 + 308.7
    overlaps = 6 + 5
    expected = plates + stubs + lines + spines - overlaps
    assert abs(float(text.split(" um2")[0]) - expected) < 1.0, (text, expected)


@pytest.mark.parametrize("name", sorted(FAILING))
def test_each_fault_fails_its_rules(results, name):
    result = results[name]
    rules, snippet = FAILING[name]
    assert result["code"] == 1, result["output"]
    assert list(result["lines"]) == RULES, result["output"]
    assert failing(result) == rules, result["output"]
    assert any(snippet in result["lines"][rule][1] for rule in rules), result["output"]


@pytest.mark.parametrize("name", sorted(PASSING))
def test_cases_inside_each_limit_pass(results, name):
    result = results[name]
    rule, figure = PASSING[name]
    assert result["code"] == 0, result["output"]
    assert not failing(result), result["output"]
    assert figure in result["lines"][rule][1], result["output"]


def test_worst_bit_is_found_in_either_order(results):
    for name, worst in (("centroid_p6_0.110_p9_0.050", "P6"), ("centroid_p6_0.050_p9_0.110", "P9"),
                        ("centroid_p6_0.090_p9_0.050", "P6"), ("centroid_p6_0.050_p9_0.090", "P9")):
        assert results[name]["lines"]["rule 2 centroid"][1].startswith(f"worst {worst} "), name


def test_moved_units_show_the_largest_offset_in_either_order(results):
    # one P9 unit moved by 16 x 0.11 um, or by 16 x 0.09 um beside P6 by 2 x 0.05 um, or P6 the larger
    for name, offset in (("centroid_p9_0.110", "1.760"), ("centroid_p6_0.050_p9_0.090", "1.440"),
                         ("offsets_p6_0.180_p9_0.100", "0.180")):
        assert f"largest offset from the grid {offset} um" in results[name]["lines"]["rule 1 matrix"][1], name


@pytest.mark.parametrize("name", sorted(UNREADABLE))
def test_unreadable_input_fails_without_any_rule(results, name):
    result = results[name]
    assert result["code"] == 2, result["output"]
    assert list(result["lines"]) == ["input"], result["output"]
    assert UNREADABLE[name][1] in result["lines"]["input"][1], result["output"]


def test_missing_or_broken_netlist_fails(results):
    assert results["no_netlist"]["code"] == 2
    assert "absent.spice: no such file" in results["no_netlist"]["lines"]["input"][1]
    assert results["broken_netlist"]["code"] == 2
    assert "cap_cmim line is not" in results["broken_netlist"]["lines"]["input"][1]


def test_sizes_come_from_the_netlist(results):
    result = results["smaller_units"]
    assert result["code"] == 1
    assert "MIM rectangle of 20.200 x 20.200 um" in result["lines"]["layers"][1]


def test_klayout_returns_the_exit_code_of_the_script(tmp_path):
    for code in (0, 1, 2, 3):
        script = tmp_path / f"exit_{code}.py"
        script.write_text(f"import sys\nsys.exit({code})\n")
        assert subprocess.run([klayout(), "-zz", "-r", str(script)], capture_output=True).returncode == code


def test_built_layout_passes():
    if not BUILT.exists():
        if os.environ.get("GIGCAP_LAYOUT") == "1":
            pytest.fail(f"{BUILT} is missing although GIGCAP_LAYOUT=1")
        pytest.skip(f"{BUILT} is not built (make layouts builds it; GIGCAP_LAYOUT=1 makes its absence a failure)")
    result = run_check(BUILT)
    assert result["code"] == 0, result["output"]
    assert list(result["lines"]) == RULES and not failing(result), result["output"]
