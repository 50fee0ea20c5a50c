import math

import pytest

from gigcap.studies import crossings

ROWS = [("noise", "noise", "vn_in_uv", -math.inf, 300.0),
        ("az_residue", "autozero", "az_residue_mv", -1.6, 1.6),
        ("decide_up", "decision", "decide_up_ns", 0.0, 500.0)]


def values(**changes):
    base = {"noise": {"vn_in_uv": 13.0}, "autozero": {"az_residue_mv": 0.1}, "decision": {"decide_up_ns": 400.0}}
    for figure, value in changes.items():
        bench = next(row[1] for row in ROWS if row[2] == figure)
        base[bench][figure] = value
    return base


def test_rows_of_the_configuration():
    found = {name: (bench, figure, low, high) for name, bench, figure, low, high in crossings.rows()}
    assert found["noise"] == ("noise", "vn_in_uv", -math.inf, 300)
    assert found["az_residue"] == ("autozero", "az_residue_mv", -1.6, 1.6)
    assert found["decide_up"][1:] == ("decide_up_ns", 0, 400)
    assert "dnl_max" not in found


def test_crossings_are_outside_the_five_corners():
    names = {corner.name for corner in crossings.CROSSINGS}
    assert len(names) == 4
    assert {(corner.process, corner.cap, corner.temp, corner.vddd) for corner in crossings.CROSSINGS} == {
        ("ss", "bcs", -40.0, 1.08), ("ff", "wcs", 85.0, 1.08), ("sf", "wcs", -40.0, 1.2), ("fs", "bcs", 85.0, 1.2)}


def test_inside_every_limit_passes():
    assert crossings.judge({"a": values(vn_in_uv=299.9, az_residue_mv=-1.59, decide_up_ns=499.9)}, ROWS) == []


@pytest.mark.parametrize("figure, value", [("vn_in_uv", 300.1), ("az_residue_mv", 1.61), ("az_residue_mv", -1.61),
                                           ("decide_up_ns", 500.1), ("decide_up_ns", -0.1), ("vn_in_uv", math.nan)])
def test_just_past_a_limit_is_a_miss(figure, value):
    misses = crossings.judge({"a": values(), "b": values(**{figure: value})}, ROWS)
    assert len(misses) == 1 and misses[0].startswith("b: ")


def test_missing_figure_is_a_miss():
    result = values()
    del result["decision"]["decide_up_ns"]
    assert crossings.judge({"a": result}, ROWS) == ["a: decide_up nan outside [0, 500]"]


def test_garbled_or_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.StudyError):
        crossings.rows(tmp_path / "absent.toml")
    garbled = tmp_path / "sar10.toml"
    garbled.write_text("include = \n")
    with pytest.raises(crossings.StudyError):
        crossings.rows(garbled)
    lonely = tmp_path / "lonely.toml"
    lonely.write_text('include = "sar10.limits.toml"\n')
    (tmp_path / "sar10.limits.toml").write_text('[[spec]]\nname = "noise"\nfigure = "noise.vn_in_uv"\nmax = 300\n')
    with pytest.raises(crossings.StudyError, match="no row"):
        crossings.rows(lonely)


@pytest.mark.parametrize("changes, code", [({}, 0), ({"decide_up_ns": 500.1}, 1), ({"vn_in_uv": math.nan}, 1)],
                         ids=["all_hold", "miss", "nan"])
def test_main_exits_non_zero_on_a_miss(tmp_path, monkeypatch, capsys, changes, code):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text("* stand-in, not simulated here\n")
    monkeypatch.setattr(crossings, "rows", lambda: ROWS)
    monkeypatch.setattr(crossings, "run", lambda *args: {"a": values(), "b": values(**changes)})
    assert crossings.main(["--netlists", str(netlist), "--work", str(tmp_path / "work")]) == code
    out = capsys.readouterr().out
    assert ("every row holds" in out) == (code == 0)
    assert (tmp_path / "work" / "crossings.csv").is_file()


def test_main_without_netlist_fails(tmp_path, capsys):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text("* stand-in, not simulated here\n")
    assert crossings.main(["--netlists", str(netlist), str(tmp_path / "absent.spice"), "--work",
                           str(tmp_path / "work")]) == 1
    error = capsys.readouterr().err
    assert "no netlist" in error and "absent.spice" in error and "comparator.spice" not in error


def test_every_bench_gets_both_netlists(tmp_path, monkeypatch):
    # a lone path once reached ngspice as a string, which list() split into characters
    seen = []
    monkeypatch.setattr(crossings.firstcut, "bench", lambda name, corner, netlists, folder: seen.append(netlists) or {})
    crossings.run(["comparator.spice", "cdac.spice"], tmp_path, 1)
    assert seen and all(netlists == ["comparator.spice", "cdac.spice"] for netlists in seen)


def test_main_with_a_failed_run_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text("* stand-in, not simulated here\n")

    def failed(*args):
        raise crossings.ngspice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(crossings, "run", failed)
    assert crossings.main(["--netlists", str(netlist), "--work", str(tmp_path / "work")]) == 1
    assert "exited with 1" in capsys.readouterr().err
