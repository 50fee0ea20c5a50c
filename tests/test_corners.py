from dataclasses import replace
from pathlib import Path

import pytest

from gigcap import corners, firstcut, ngspice
from gigcap.corners import Corner, CornerError

LOCKED = [
    Corner("tt", "tt", "typ", "typ", "typ", 27.0, 3.3, 1.2),
    Corner("ss_wcs_cold", "ss", "wcs", "typ", "typ", -40.0, 3.3, 1.08),
    Corner("ff_bcs_hot", "ff", "bcs", "typ", "typ", 85.0, 3.3, 1.32),
    Corner("sf_wcs_hot", "sf", "wcs", "typ", "typ", 85.0, 3.3, 1.2),
    Corner("fs_bcs_cold", "fs", "bcs", "typ", "typ", -40.0, 3.3, 1.2),
]

FAST = 'process = "ff"\ncap = "bcs"\nres = "typ"\nhbt = "typ"\nvdd = 3.3\ntemp = 85'


def edited(tmp_path, old, new):
    text = corners.LIMITS.read_text()
    assert text.count(old) == 1, f"{old!r} is not in the limits file exactly once"
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


def test_locked_file_gives_five_corners():
    assert corners.load() == LOCKED


def test_named_finds_each_corner():
    for corner in LOCKED:
        assert corners.named(corner.name) == corner


def test_named_unknown_corner_raises():
    with pytest.raises(CornerError, match="nocorner"):
        corners.named("nocorner")


def test_unedited_copy_loads(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(corners.LIMITS.read_text())
    assert corners.load(path) == LOCKED


def test_missing_file_raises(tmp_path):
    with pytest.raises(CornerError, match="no such limits file"):
        corners.load(tmp_path / "absent.toml")


def test_garbled_toml_raises(tmp_path):
    with pytest.raises(CornerError, match="not TOML"):
        corners.load(edited(tmp_path, "temp = 85\nparams = {vddd = 1.32}", "temp = 85 C\nparams = {vddd = 1.32}"))


@pytest.mark.parametrize("replacement", [
    FAST.replace("temp = 85", 'temp = "hot"'),
    FAST.replace("\ntemp = 85", ""),
    FAST.replace("\nvdd = 3.3", ""),
    FAST.replace('process = "ff"\n', ""),
], ids=["temp_text", "no_temp", "no_vdd", "no_process"])
def test_corner_with_missing_or_garbled_field_raises(tmp_path, replacement):
    with pytest.raises(CornerError, match="ff_bcs_hot"):
        corners.load(edited(tmp_path, FAST, replacement))


def test_wrong_kit_raises(tmp_path):
    with pytest.raises(CornerError, match="nokit"):
        corners.load(edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"'))


@pytest.mark.parametrize("replacement", ["params = {}", "params = {vdd = 1.08}", ""], ids=["empty", "other", "absent"])
def test_corner_without_vddd_raises(tmp_path, replacement):
    with pytest.raises(CornerError, match="ss_wcs_cold"):
        corners.load(edited(tmp_path, "params = {vddd = 1.08}", replacement))


def test_file_without_corners_raises(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(CornerError, match="no corners"):
        corners.load(path)


@pytest.mark.parametrize("replacement", [
    FAST.replace('cap = "bcs"\n', ""),
    FAST.replace('res = "typ"\n', ""),
    FAST.replace('hbt = "typ"\n', ""),
], ids=["no_cap", "no_res", "no_hbt"])
def test_corner_without_a_spread_raises(tmp_path, replacement):
    with pytest.raises(CornerError, match="ff_bcs_hot lacks"):
        corners.load(edited(tmp_path, FAST, replacement))


@pytest.mark.parametrize("old, new, field", [
    ('process = "ff"', 'process = "fff"', "process"),
    ('cap = "bcs"', 'cap = "best"', "cap"),
    ('res = "typ"', 'res = "TYP"', "res"),
    ('hbt = "typ"', 'hbt = "wc"', "hbt"),
], ids=["process", "cap", "res", "hbt"])
def test_corner_with_a_garbled_spread_raises(tmp_path, old, new, field):
    with pytest.raises(CornerError, match=f"ff_bcs_hot has {field} "):
        corners.load(edited(tmp_path, FAST, FAST.replace(old, new)))


# the corners reach the kit's model files

def kit_sections(path):
    return {line.split()[1].lower() for line in Path(path).read_text().splitlines() if line.upper().startswith(".LIB ")}


@pytest.mark.parametrize("name, sections", [
    ("tt", ["mos_tt", "mos_tt", "cap_typ", "res_typ", "hbt_typ", "dio_tt"]),
    ("ss_wcs_cold", ["mos_ss", "mos_ss", "cap_wcs", "res_typ", "hbt_typ", "dio_ss"]),
    ("ff_bcs_hot", ["mos_ff", "mos_ff", "cap_bcs", "res_typ", "hbt_typ", "dio_ff"]),
    ("sf_wcs_hot", ["mos_sf", "mos_sf", "cap_wcs", "res_typ", "hbt_typ", "dio_tt"]),
    ("fs_bcs_cold", ["mos_fs", "mos_fs", "cap_bcs", "res_typ", "hbt_typ", "dio_tt"]),
])
def test_models_name_each_corner_section_of_the_kit(name, sections):
    lines = ngspice.models(corners.named(name))
    files = ["cornerMOShv.lib", "cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib", "cornerHBT.lib", "cornerDIO.lib"]
    assert len(lines) == len(files)
    for line, file, section in zip(lines, files, sections):
        card, path, found = line.split()
        assert card == ".lib" and Path(path).name == file and found == section
        assert section in kit_sections(path), f"{file} has no section {section}"


def test_res_and_hbt_spreads_reach_the_models():
    corner = replace(corners.named("tt"), res="wcs", hbt="bcs")
    assert ngspice.models(corner)[3].endswith(" res_wcs") and ngspice.models(corner)[4].endswith(" hbt_bcs")


def test_fast_process_draws_more_current_than_slow(tmp_path):
    typical = corners.named("tt")
    current = {}
    for process in ("ss", "ff"):
        values = ngspice.run(firstcut.sweep_deck([(4.0, 8.0)]), replace(typical, name=process, process=process),
                             tmp_path / process)
        current[process] = ngspice.need(values, "itrip_ua_0")[0]
    assert current["ss"] > 0
    assert current["ff"] > 1.2 * current["ss"], current


CMIM_DECK = ngspice.deck_body(Path(__file__).parent / "cases" / "cmim_10um.sp")


def test_cap_cmim_is_larger_at_wcs_than_at_bcs(tmp_path):
    # hand values: 1.5 fF/um2 on 100 um2, scaled by 1.1 (wcs) or 0.9 (bcs), plus 40 aF/um on 40 um of edge
    typical = corners.named("tt")
    found = {}
    for spread, hand in (("wcs", 1.1 * 150 + 1.6), ("bcs", 0.9 * 150 + 1.6), ("typ", 150 + 1.6)):
        values = ngspice.run(CMIM_DECK, replace(typical, name=spread, cap=spread), tmp_path / spread)
        found[spread] = ngspice.need(values, "c_ff")[0]
        assert found[spread] == pytest.approx(hand, rel=0.01, abs=0), spread
    assert found["wcs"] > found["typ"] > found["bcs"]
