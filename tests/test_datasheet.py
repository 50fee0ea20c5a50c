import json
import shutil
from pathlib import Path

import pytest

from gigcap import datasheet, spectable

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "datasheet"
ROWS = CASE / "rows.toml"
SIZING = CASES.parent.parent / "design" / "sar10.sizing.json"


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def lines_of(folder):
    report = datasheet.read_report(folder / "report.json")
    rows = spectable.read_rows(ROWS, root=CASES)
    return {line.row.name: line for line in datasheet.judge(rows, report,
                                                            spectable.read_values(folder / "spec" / "values.csv"),
                                                            datasheet.read_table(folder / "spec" / "table.md"))}


def write(folder, tmp_path, *extra):
    out = tmp_path / "datasheet.rst"
    code = datasheet.main(["--report", str(folder / "report.json"), "--config", str(ROWS), "--sizing", str(SIZING),
                           "--tree", "work tree of the case", "--out", str(out), *extra])
    return code, out


def test_states_of_the_case():
    found = lines_of(CASE)
    assert {name: line.state for name, line in found.items()} == {
        "dnl_max": "met", "sndr": "unmet", "carry_dnl_max": "not measured", "noise": "not measured",
        "dnl_max_mc": "met", "gain_error": "met", "area": "not measured"}
    assert found["carry_dnl_max"].reason == "there is no [[bench]] named carries yet"
    assert found["noise"].reason == datasheet.ABSENT
    assert found["area"].reason == "sar10 has no layout yet"


def test_least_typical_and_greatest_over_corners_and_samples():
    found = lines_of(CASE)
    assert (found["dnl_max"].least, found["dnl_max"].typical, found["dnl_max"].greatest) == (0.00848659, 0.0175321,
                                                                                              0.1399)
    assert found["dnl_max"].where == "3 corners"
    mc = found["dnl_max_mc"]
    assert (mc.least, mc.greatest) == (0.0339045, 0.143524)
    assert mc.typical == pytest.approx((0.143524 + 0.0555742 + 0.0339045) / 3, rel=1e-12)
    assert mc.where == "3 samples at tt"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_least_and_greatest_in_any_order(order):
    corners = [("tt", 61.7945), ("ss_wcs_cold", 61.7006), ("ff_bcs_hot", 61.847)]
    values = [spectable.Value("sndr", *corners[index], "dB", "layout") for index in order]
    row = spectable.Row("sndr", "transfer.sndr_db", 54.0, None, "dB", "SNDR")
    assert datasheet.spread(row, values) == (61.7006, 61.7945, 61.847, "3 corners")


def test_figure_on_the_schematic_says_so():
    values = [spectable.Value("noise", "tt", 25.8, "uV", "schematic"),
              spectable.Value("noise", "ss_wcs_cold", 27.0, "uV", "layout")]
    row = spectable.Row("noise", "noise.vn_in_uv", None, 300.0, "uV", "noise")
    assert datasheet.spread(row, values)[3] == "2 corners, schematic netlist"


def test_figure_past_its_limit_shows_unmet(tmp_path):
    code, out = write(CASE, tmp_path)
    assert code == 0
    text = out.read_text()
    block = text[text.index("   * - SNDR, a limit that ss_wcs_cold misses"):]
    assert block.splitlines()[7] == "     - unmet"
    assert "2 of the 5 binding rows are met, 1 unmet and 2 not measured" in text


def test_missing_rows_and_benches_are_not_measured_in_the_document(tmp_path):
    _, out = write(CASE, tmp_path)
    text = out.read_text()
    assert "     - not measured, the carries bench is not in the sign-off run" in text
    assert "     - not measured, the row is not in the report" in text
    assert "     - not measured, sar10 has no layout yet" in text


def test_run_is_named(tmp_path):
    _, out = write(CASE, tmp_path)
    text = out.read_text()
    assert "``signoff run signoff/sar10.toml`` on work tree of the case" in text
    assert "signoff 1.6c with the verdict FAIL" in text
    assert text.startswith(".. written by gigcap/datasheet.py")


def test_pass_in_the_report_against_missed_in_the_table_fails(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder / "report.json", '{"name": "sndr", "status": "fail"', '{"name": "sndr", "status": "pass"')
    with pytest.raises(datasheet.DatasheetError, match="table.md"):
        lines_of(folder)


def test_stretch_note_in_other_words_fails(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder / "report.json", "stretch row gain_error, met:", "stretch row gain_error is met:")
    with pytest.raises(datasheet.DatasheetError, match="gain_error"):
        lines_of(folder)


def test_met_row_without_figures_fails(tmp_path):
    folder = copy_case(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("dnl_max,")))
    with pytest.raises(datasheet.DatasheetError, match="without a figure"):
        lines_of(folder)


def test_figures_of_an_unknown_row_fail(tmp_path):
    folder = copy_case(tmp_path)
    with (folder / "spec" / "values.csv").open("a") as handle:
        handle.write("offset,tt,0.1,LSB,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="offset"):
        lines_of(folder)


@pytest.mark.parametrize("text", ['{"verdict": "FAIL", "checks": ', '[]', '{"verdict": "FAIL"}',
                                  '{"verdict": "FAIL", "checks": {"rebuilt": {"status": "pass"}}}',
                                  '{"verdict": "FAIL", "checks": {"spec": {"items": [{"name": "sndr"}]}}}',
                                  '{"verdict": "FAIL", "checks": {"spec": {"items": "none"}}}'])
def test_garbled_report_fails(tmp_path, text):
    folder = copy_case(tmp_path)
    (folder / "report.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(folder / "report.json")
    code, out = write(folder, tmp_path)
    assert code == 1 and not out.exists()


def test_missing_report_or_table_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "spec" / "table.md").unlink()
    code, out = write(folder, tmp_path)
    assert code == 1 and not out.exists()
    (folder / "report.json").unlink()
    assert write(folder, tmp_path)[0] == 1


@pytest.mark.parametrize("old, new", [("| Row | Limit |", "| Row | Bound |"), ("| missed |", "| nearly |"),
                                      ("| 61.847 | missed |", "| missed |")])
def test_garbled_table_fails(tmp_path, old, new):
    folder = copy_case(tmp_path)
    edit(folder / "spec" / "table.md", old, new)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(folder / "spec" / "table.md")


def test_garbled_values_fail(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder / "spec" / "values.csv", "sndr,ss_wcs_cold,61.7006", "sndr,ss_wcs_cold,61.7O06")
    assert write(folder, tmp_path)[0] == 1


def test_unusable_sizing_fails(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"clock_hz": 625000, "n_az": 4}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sized(sizing)
