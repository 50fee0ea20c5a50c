import re
from concurrent.futures import ThreadPoolExecutor

import pytest
from test_switches_layout import ROOT, WORKERS, draw, edit, read_labels, without

SCRIPT = ROOT / "gigcap" / "layout" / "levelshift.py"
CASE = ROOT / "tests" / "cases" / "levelshift.spice"

LINES = ["COMP_EN", "AZ", "MSB_HOLD", "LSB_RESET", "TRACK"] + [f"PLATE{bit}" for bit in range(9, -1, -1)]
INPUTS = [f"{line}_IN" for line in LINES]
OUTPUTS = ["EN", "ENN", "AZN", "MSBINITN", "LSBINIT", "TRACK"] + [f"PLATE{bit}" for bit in range(9, -1, -1)]
SUPPLIES = ["VDDA", "VDDD", "VSS"]

# variant: edit of the case netlist and a text that the refusal must show
REFUSED = {
    "device_missing": (lambda text: without(text, "xmlatch_pa_az"), "the netlist lacks mlatch_pa_az"),
    "capacitor_missing": (lambda text: without(text, "xcpreset_low_msb_hold"),
                          "the netlist lacks cpreset_low_msb_hold"),
    "pmos_given_as_nmos": (lambda text: edit(text, "xminv_p_track", "sg13_hv_pmos", "sg13_hv_nmos"),
                           "minv_p_track is nmos, the levelshift layout places it among the pmos"),
    "capacitor_given_as_transistor": (lambda text: edit(text, "xcpreset_high_comp_en", "VDDA cap_cmim",
                                                        "VDDA VDDA VDDA sg13_hv_pmos"),
                                      "cpreset_high_comp_en is a transistor, the levelshift layout places a "
                                      "cap_cmim there"),
    "inverter_bulk_on_vdda": (lambda text: edit(text, "xminv_p_plate0", "VDDD VDDD sg13", "VDDD VDDA sg13"),
                              "have bulks VDDA, VDDD"),
    "width_garbled": (lambda text: edit(text, "xmin_na_track", "w=2u", "w=2x"), "xmin_na_track has no w and l in um"),
    "bulk_missing": (lambda text: edit(text, "xmout_n_plate5", "VSS VSS sg13", "VSS sg13"),
                     "xmout_n_plate5 has 3 nodes, a sg13_hv_nmos takes 4"),
}


@pytest.fixture(scope="session")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("levelshift_layouts")
    text = CASE.read_text()
    runs = {"case": (CASE, folder / "case.gds")}
    for name, (change, _) in REFUSED.items():
        netlist = folder / f"{name}.spice"
        netlist.write_text(change(text))
        runs[name] = (netlist, folder / f"{name}.gds")
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(draw, netlist, gds, SCRIPT) for name, (netlist, gds) in runs.items()}
    return {name: future.result() for name, future in futures.items()}


@pytest.fixture(scope="session")
def labels(results):
    return read_labels(results["case"]["gds"])


def test_case_netlist_is_drawn(results):
    result = results["case"]
    assert result["code"] == 0, result["output"]
    assert re.search(r"levelshift: [\d.]+ x [\d.]+ um", result["output"]), result["output"]
    assert result["gds"].stat().st_size > 0


@pytest.mark.parametrize("name", list(REFUSED))
def test_netlist_is_refused(results, name):
    result = results[name]
    assert result["code"] != 0, result["output"]
    assert REFUSED[name][1] in result["output"], result["output"]
    assert not result["gds"].exists()


@pytest.mark.parametrize("names, edge", [(INPUTS, "bottom"), (OUTPUTS, "top")])
def test_pins_on_their_edge_in_line_order(labels, names, edge):
    _, bottom, _, top = labels["box"]
    y = bottom + 0.1 if edge == "bottom" else top - 0.1
    placed = [labels["labels"][name] for name in names]
    assert all(layer == "50/25" and found == pytest.approx(y, abs=0, rel=1e-9) for layer, _, found in placed)
    xs = [x for _, x, _ in placed]
    assert xs == sorted(xs)


def test_supplies_on_their_straps(labels):
    found = labels["labels"]
    assert set(found) == set(INPUTS) | set(OUTPUTS) | set(SUPPLIES)
    assert all(found[name][0] == "10/25" for name in SUPPLIES)
    assert found["VDDA"][2] > found["VSS"][2] and found["VDDD"][2] > found["VSS"][2]
    # the VDDD inverters sit right of every shifter
    assert found["VDDD"][1] > max(found[name][1] for name in INPUTS + OUTPUTS)
