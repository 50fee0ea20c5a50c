import pytest

from gigcap import corners
from gigcap.corners import Corner, CornerError

LOCKED = [
    Corner("tt", "tt", "typ", 27.0, 3.3, 1.2),
    Corner("ss_wcs_cold", "ss", "wcs", -40.0, 3.3, 1.08),
    Corner("ff_bcs_hot", "ff", "bcs", 85.0, 3.3, 1.32),
    Corner("sf_wcs_hot", "sf", "wcs", 85.0, 3.3, 1.2),
    Corner("fs_bcs_cold", "fs", "bcs", -40.0, 3.3, 1.2),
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
