import json
import math
import shutil

import numpy as np
import pytest

from gigcap import corners, gmid, ngspice
from gigcap.gmid import GmidError, Table

LENGTHS = (0.45, 8.0)
ROW = round(gmid.VGS_POINT / gmid.STEP)
THERMAL_VOLTAGE_27C = 8.617333262e-5 * 300.15

# the pmos is mirrored about ground as in the sweep, so every printed figure is a magnitude
LONE = {"nmos": "vg g 0 dc {vgs} ac 1\nvd d 0 {vds}", "pmos": "vg 0 g dc {vgs} ac 1\nvd 0 d {vds}"}
LONE_OP = """{sources}
xm d g 0 0 {device} w={width}u l={length}u ng=1
.control
op
let gm = @n.xm.n{device}[gm]
let ids = @n.xm.n{device}[ids]
let gds = @n.xm.n{device}[gds]
let vdss = @n.xm.n{device}[vdss]
print gm ids gds vdss
.endc
"""
LONE_AC = """{sources}
xm d g 0 0 {device} w={width}u l={length}u ng=1
.control
ac lin 1 1e6 1e6
let gm_ac = abs(i(vd))
let cin_ac = abs(imag(i(vg)))/(2*pi*1e6)
print gm_ac cin_ac
.endc
"""
LONE_NOISE = """{sources}
hsense out 0 vd 1
xm d g 0 0 {device} w={width}u l={length}u ng=1
.control
noise v(out) vg dec 1 1 1e9
setplot noise1
let vn_1k = inoise_spectrum[3]
let vn_1meg = inoise_spectrum[6]
print vn_1k vn_1meg
.endc
"""


def lone(deck, kind, length, folder):
    body = deck.format(sources=LONE[kind].format(vgs=gmid.VGS_POINT, vds=gmid.VDS), device=gmid.DEVICES[kind],
                       width=f"{gmid.WIDTH:g}", length=f"{length:g}")
    return ngspice.run(body, corners.named("tt"), folder)


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    typical = corners.named("tt")
    return {kind: gmid.sweep(kind, typical, folder / kind, LENGTHS) for kind in gmid.DEVICES}, folder


def row(table, length, index=ROW):
    return {name: float(values[index]) for name, values in table.columns[length].items()}


# sweep against a lone device

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("length", LENGTHS)
def test_row_matches_lone_operating_point(swept, kind, length, tmp_path):
    tables, _ = swept
    point = row(tables[kind], length)
    assert point["vgs_v"] == pytest.approx(gmid.VGS_POINT, abs=1e-9)
    gm, ids, gds, vdss = ngspice.need(lone(LONE_OP, kind, length, tmp_path), "gm", "ids", "gds", "vdss")
    assert point["gm_s"] == pytest.approx(gm, rel=1e-3, abs=0)
    assert point["id_a"] == pytest.approx(ids, rel=1e-3, abs=0)
    assert point["gds_s"] == pytest.approx(gds, rel=1e-3, abs=0)
    assert point["vdss_v"] == pytest.approx(vdss, rel=1e-3, abs=0)
    assert point["id_per_w_a_um"] == pytest.approx(ids / gmid.WIDTH, rel=1e-3, abs=0)
    assert point["gm_id_per_v"] == pytest.approx(gm / ids, rel=1e-3, abs=0)
    assert point["gm_gds"] == pytest.approx(gm / gds, rel=1e-3, abs=0)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gm_id_stays_below_the_weak_inversion_bound(swept, kind):
    tables, _ = swept
    bound = 1 / THERMAL_VOLTAGE_27C
    assert bound == pytest.approx(38.66, abs=0.01)
    for length in LENGTHS:
        block = tables[kind].columns[length]
        assert np.max(block["gm_id_per_v"]) < bound
        low = block["gm_id_per_v"][block["vgs_v"] < 0.6]
        assert 25.0 <= np.max(low) <= 35.0


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("length", LENGTHS)
def test_ft_against_its_formula_and_an_ac_simulation(swept, kind, length, tmp_path):
    tables, _ = swept
    point = row(tables[kind], length)
    assert point["ft_hz"] == pytest.approx(point["gm_s"] / (2 * math.pi * point["cgg_f"]), rel=1e-9, abs=0)

    # the ac gate current also holds the overlap capacitances, which cgg leaves out
    gm_ac, cin_ac = ngspice.need(lone(LONE_AC, kind, length, tmp_path), "gm_ac", "cin_ac")
    assert gm_ac == pytest.approx(point["gm_s"], rel=1e-3, abs=0)
    assert point["ft_overlap_hz"] == pytest.approx(gm_ac / (2 * math.pi * cin_ac), rel=0.02, abs=0)
    assert point["ft_hz"] > point["ft_overlap_hz"]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("length", LENGTHS)
def test_noise_against_a_noise_analysis(swept, kind, length, tmp_path):
    tables, _ = swept
    point = row(tables[kind], length)
    vn_1k, vn_1meg = ngspice.need(lone(LONE_NOISE, kind, length, tmp_path), "vn_1k", "vn_1meg")
    assert math.hypot(point["vn_white_v_rthz"], point["vn_flicker_1k_v_rthz"]) == pytest.approx(vn_1k, rel=0.01, abs=0)

    # at 1 MHz the white part is most of the 8 um devices' noise, while at 0.45 um flicker still counts
    if length == 8.0:
        flicker_1meg = point["vn_flicker_1k_v_rthz"] * (1e3 / 1e6) ** (point["ef"] / 2)
        assert flicker_1meg < 0.3 * point["vn_white_v_rthz"]
        assert math.hypot(point["vn_white_v_rthz"], flicker_1meg) == pytest.approx(vn_1meg, rel=0.01, abs=0)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_noise_densities_against_the_model_outputs(swept, kind):
    tables, _ = swept
    point = row(tables[kind], 8.0)
    assert point["vn_white_v_rthz"] == pytest.approx(point["sqrtsfw_v_rthz"], rel=1e-3, abs=0)

    # sqrtsff takes a flicker slope of exactly 1, which holds for the nmos, while the pmos has ef 1.152
    assert point["ef"] == (1.0 if kind == "nmos" else 1.152)
    slope = 1e3 ** ((1 - point["ef"]) / 2)
    assert point["vn_flicker_1k_v_rthz"] == pytest.approx(point["sqrtsff_v_rthz"] * slope, rel=0.01, abs=0)
    assert point["vn_flicker_1k_v_rthz"] == pytest.approx(
        math.sqrt(point["sfl_a2_hz"] / 1e3 ** point["ef"]) / point["gm_s"], rel=1e-6, abs=0)


# lookup

def synthetic(lengths=(0.45, 2.0, 10.0)):
    vgs = np.array([0.0, 0.4, 0.8, 1.2, 1.6])
    columns = {}
    for length in lengths:
        scale = length / 0.45
        columns[length] = {
            "vgs_v": vgs,
            "gm_id_per_v": np.array([26.0, 28.0, 15.0, 6.0, 3.0]) * (1 + 0.01 * scale),
            "id_per_w_a_um": 1e-9 * np.exp(8 * vgs) / scale,
            "gm_gds": np.array([5.0, 40.0, 60.0, 80.0, 90.0]) * scale,
            "ft_hz": 1e9 * (1 + vgs) / scale ** 2,
            "ft_overlap_hz": 0.8e9 * (1 + vgs) / scale ** 2,
            "vn_white_v_rthz": 1e-8 / (1 + vgs) * math.sqrt(scale),
            "vn_flicker_1k_v_rthz": 1e-6 / (1 + vgs) / math.sqrt(scale),
        }
    return {("sg13_hv_nmos", "tt"): Table("sg13_hv_nmos", "tt", tuple(lengths), columns)}


def test_lookup_is_exact_at_table_points():
    tables = synthetic()
    block = tables["sg13_hv_nmos", "tt"].columns[2.0]
    for index in (1, 2, 4):
        expected = {name: block[name][index] for name in gmid.FIGURES}
        by_vgs = gmid.lookup(tables, "sg13_hv_nmos", "tt", 2.0, vgs=float(block["vgs_v"][index]))
        by_ratio = gmid.lookup(tables, "sg13_hv_nmos", "tt", 2.0, gm_id=float(block["gm_id_per_v"][index]))
        for name in gmid.FIGURES:
            assert type(by_vgs[name]) is float and type(by_ratio[name]) is float
            assert by_vgs[name] == pytest.approx(expected[name], rel=1e-12, abs=0)
            assert by_ratio[name] == pytest.approx(expected[name], rel=1e-12, abs=0)


def test_lookup_against_hand_values():
    tables = synthetic()

    # id/w is exponential in vgs and goes as 1/L, so log interpolation gives it exactly
    assert gmid.lookup(tables, "sg13_hv_nmos", "tt", 2.0, vgs=1.0)["id_per_w_a_um"] == pytest.approx(
        1e-9 * math.exp(8.0) * 0.45 / 2.0, rel=1e-12, abs=0)
    middle = math.sqrt(0.45 * 2.0)
    assert gmid.lookup(tables, "sg13_hv_nmos", "tt", middle, vgs=0.8)["id_per_w_a_um"] == pytest.approx(
        1e-9 * math.exp(6.4) * 0.45 / middle, rel=1e-12, abs=0)

    # gm/ID 10 lies between 15 and 6 on the falling branch at 2 um, not on the rise from 26 to 28, and goes in log
    scale = 1 + 0.01 * 2.0 / 0.45
    fraction = math.log(15.0 * scale / 10.0) / math.log(15.0 / 6.0)
    assert gmid.lookup(tables, "sg13_hv_nmos", "tt", 2.0, gm_id=10.0)["vgs_v"] == pytest.approx(
        0.8 + 0.4 * fraction, rel=1e-12, abs=0)
    assert gmid.lookup(tables, "sg13_hv_nmos", "tt", 2.0, gm_id=27.0)["vgs_v"] > 0.4


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("length, target", [
    (2.0, {"vgs": 1.0}), (2.0, {"gm_id": 10.0}), (1.3, {"vgs": 0.9}), (1.3, {"gm_id": 10.0}), (5.0, {"vgs": 1.4}),
])
def test_lookup_lies_between_its_neighbours(reverse, length, target):
    lengths = (0.45, 2.0, 10.0)
    tables = synthetic(tuple(reversed(lengths)) if reverse else lengths)
    found = gmid.lookup(tables, "sg13_hv_nmos", "tt", length, **target)
    neighbours = [length] if length in lengths else [value for value in lengths if value < length][-1:] + \
        [value for value in lengths if value > length][:1]
    corners_of = []
    for tabulated in neighbours:
        block = tables["sg13_hv_nmos", "tt"].columns[tabulated]
        if "vgs" in target:
            high = int(np.searchsorted(block["vgs_v"], target["vgs"]))
        else:
            high = next(index for index in range(2, 5) if block["gm_id_per_v"][index] <= target["gm_id"])
        corners_of += [{name: block[name][index] for name in gmid.FIGURES} for index in (high - 1, high)]
    rising, falling = 0, 0
    for name in gmid.FIGURES:
        if name == "vgs_v" and "vgs" in target:
            continue
        values = [entry[name] for entry in corners_of]
        assert min(values) < found[name] < max(values), name
        rising += values[-1] > values[0]
        falling += values[-1] < values[0]
    assert rising and falling


@pytest.mark.parametrize("length", [0.44, 10.1])
def test_length_just_past_each_edge_is_refused(length):
    tables = synthetic()
    with pytest.raises(GmidError, match="outside the table"):
        gmid.lookup(tables, "sg13_hv_nmos", "tt", length, vgs=1.0)


@pytest.mark.parametrize("length", [0.45, 10.0])
def test_length_at_each_edge_is_taken(length):
    assert gmid.lookup(synthetic(), "sg13_hv_nmos", "tt", length, vgs=1.0)["vgs_v"] == pytest.approx(1.0, rel=1e-6, abs=0)


def test_gm_id_past_the_table_is_refused():
    tables = synthetic()
    block = tables["sg13_hv_nmos", "tt"].columns[2.0]
    peak, least = float(np.max(block["gm_id_per_v"])), float(block["gm_id_per_v"][-1])
    assert gmid.lookup(tables, "sg13_hv_nmos", "tt", 2.0, gm_id=peak)["vgs_v"] == pytest.approx(0.4, rel=1e-6, abs=0)
    for target in (peak * 1.001, least * 0.999):
        with pytest.raises(GmidError, match="gm/ID"):
            gmid.lookup(tables, "sg13_hv_nmos", "tt", 2.0, gm_id=target)

    # between lengths both neighbours must reach the target
    short_peak = float(np.max(tables["sg13_hv_nmos", "tt"].columns[0.45]["gm_id_per_v"]))
    with pytest.raises(GmidError, match="gm/ID"):
        gmid.lookup(tables, "sg13_hv_nmos", "tt", 1.0, gm_id=(short_peak + peak) / 2)


@pytest.mark.parametrize("vgs", [-0.01, 1.61])
def test_vgs_past_the_table_is_refused(vgs):
    with pytest.raises(GmidError, match="vgs"):
        gmid.lookup(synthetic(), "sg13_hv_nmos", "tt", 2.0, vgs=vgs)


@pytest.mark.parametrize("device", ["nokit", "nokit_hv_nmos", "nmos"])
def test_unknown_device_is_refused(device):
    with pytest.raises(GmidError, match="unknown device"):
        gmid.lookup(synthetic(), device, "tt", 2.0, vgs=1.0)


@pytest.mark.parametrize("corner", ["ss", "nocorner"])
def test_unknown_corner_is_refused(corner):
    with pytest.raises(GmidError, match="corner"):
        gmid.lookup(synthetic(), "sg13_hv_nmos", corner, 2.0, vgs=1.0)


def test_pmos_without_its_table_is_refused():
    with pytest.raises(GmidError, match="corner"):
        gmid.lookup(synthetic(), "sg13_hv_pmos", "tt", 2.0, vgs=1.0)


@pytest.mark.parametrize("target", [{}, {"vgs": 1.0, "gm_id": 10.0}, {"vgs": math.nan}, {"gm_id": math.inf}])
def test_target_that_is_not_one_number_is_refused(target):
    with pytest.raises(GmidError):
        gmid.lookup(synthetic(), "sg13_hv_nmos", "tt", 2.0, **target)


# missing or garbled sweeps

def faked(monkeypatch, source, change):
    def run(body, corner, folder, *args, **kwargs):
        for path in source.glob("sweep_*.txt"):
            shutil.copy(path, folder / path.name)
        change(folder)
        return {}

    monkeypatch.setattr(gmid.ngspice, "run", run)


def edit_line(path, index, edit):
    lines = path.read_text().splitlines()
    lines[index] = edit(lines[index])
    path.write_text("\n".join(lines) + "\n")


def drop_last_row(folder):
    lines = (folder / "sweep_1.txt").read_text().splitlines()
    (folder / "sweep_1.txt").write_text("\n".join(lines[:-1]) + "\n")


def drop_column(folder):
    path = folder / "sweep_0.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(fields[:5] + fields[6:]) for fields in lines) + "\n")


def replace_field(index, text):
    def change(folder):
        edit_line(folder / "sweep_0.txt", 100, lambda line: " ".join(
            text if position == index else field for position, field in enumerate(line.split())))
    return change


@pytest.mark.parametrize("change, phrase", [
    (drop_last_row, "points, not"),
    (drop_column, "header"),
    (lambda folder: edit_line(folder / "sweep_0.txt", 7, lambda line: " ".join(line.split()[:-1])), "fields, not"),
    (replace_field(2, "nan"), "not finite"),
    (replace_field(2, "1.2.3"), "not a number"),
    (replace_field(1, "-1e-4"), "id_a is not positive"),
    (replace_field(gmid.OUTPUTS.index("vds") + 1, "-1.65"), "vds or vsb"),
    (replace_field(gmid.OUTPUTS.index("vgs") + 1, "-0.99"), "vgs is not the swept"),
    (replace_field(0, "0.995"), "swept voltage"),
    (lambda folder: (folder / "sweep_1.txt").unlink(), "wrote no sweep"),
])
def test_garbled_sweep_fails(swept, monkeypatch, tmp_path, change, phrase):
    _, source = swept
    faked(monkeypatch, source / "nmos", change)
    (tmp_path / "run").mkdir()
    with pytest.raises(GmidError, match=phrase):
        gmid.sweep("nmos", corners.named("tt"), tmp_path / "run", LENGTHS)


def test_unchanged_copy_of_a_sweep_passes(swept, monkeypatch, tmp_path):
    tables, source = swept
    faked(monkeypatch, source / "nmos", lambda folder: None)
    (tmp_path / "run").mkdir()
    table = gmid.sweep("nmos", corners.named("tt"), tmp_path / "run", LENGTHS)
    assert np.array_equal(table.columns[8.0]["gm_s"], tables["nmos"].columns[8.0]["gm_s"])


# missing or garbled tables

def test_table_survives_its_csv(swept, tmp_path):
    tables, _ = swept
    gmid.write_table(tables["pmos"], tmp_path / "table.csv")
    back = gmid.read_table(tmp_path / "table.csv", "sg13_hv_pmos", "tt")
    assert back.lengths == LENGTHS
    for length in LENGTHS:
        for name in gmid.COLUMNS:
            assert np.allclose(back.columns[length][name], tables["pmos"].columns[length][name], rtol=1e-9, atol=0)


@pytest.mark.parametrize("edit, phrase", [
    (lambda lines: [",".join(lines[0].split(",")[:-1])] + lines[1:], "header"),
    (lambda lines: lines[:5] + [",".join(lines[5].split(",")[:-1])] + lines[6:], "fields, not"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split(",")[3], "nan", 1)] + lines[6:], "not finite"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split(",")[3], "x", 1)] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + lines[6:7] + lines[5:6] + lines[7:], "does not rise"),
    (lambda lines: lines[:1], "no rows"),
])
def test_garbled_csv_fails(swept, tmp_path, edit, phrase):
    tables, _ = swept
    path = tmp_path / "table.csv"
    gmid.write_table(tables["nmos"], path)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(GmidError, match=phrase):
        gmid.read_table(path, "sg13_hv_nmos", "tt")


def test_missing_csv_or_summary_fails(tmp_path):
    with pytest.raises(GmidError, match="no summary"):
        gmid.read_tables(tmp_path)
    entry = {"device": "sg13_hv_nmos", "corner": "tt", "file": "gmid_nmos_tt.csv", "lengths_um": list(LENGTHS)}
    (tmp_path / "gmid.json").write_text(json.dumps({"tables": [entry]}))
    with pytest.raises(GmidError, match="no such table"):
        gmid.read_tables(tmp_path)
    (tmp_path / "gmid.json").write_text(json.dumps({"tables": [{"device": "sg13_hv_nmos"}]}))
    with pytest.raises(GmidError, match="lacks"):
        gmid.read_tables(tmp_path)


# whole run

def test_main_writes_tables_that_read_back(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(gmid, "LENGTHS", LENGTHS)
    gmid.main(["--out", str(tmp_path)])
    summary = json.loads((tmp_path / "gmid.json").read_text())
    assert len(summary["tables"]) == 10 and summary["width_um"] == gmid.WIDTH and summary["vds_v"] == gmid.VDS
    for name in ("gmid_nmos_tt.png", "gmid_pmos_tt.png", "gmid_corners.png"):
        assert (tmp_path / name).stat().st_size > 10000
    tables = gmid.read_tables(tmp_path)
    assert set(tables) == {(device, corner.name) for device in gmid.DEVICES.values() for corner in corners.load()}
    point = summary["tables"][0]["points"]["8"]["gm_id_10"]
    assert point["gm_id_per_v"] == pytest.approx(10.0, rel=1e-5, abs=0)
    again = gmid.lookup(tables, summary["tables"][0]["device"], summary["tables"][0]["corner"], 8.0, gm_id=10.0)
    assert again["vgs_v"] == pytest.approx(point["vgs_v"], rel=1e-5, abs=0)
    assert len(capsys.readouterr().out.strip().splitlines()) == 10
