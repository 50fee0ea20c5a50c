import json
import os

import pytest

from gigcap import report


def write_report(folder, checks=None):
    path = folder / "report.json"
    path.write_text(json.dumps({"verdict": "open", "checks": checks or {"spec": {"status": "fail", "seconds": 2.5}}}))
    return path


def write_run(folder, bench, corner, start, end, first="run.sp", last="run.log"):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / first).write_text("* deck\n")
    (run / last).write_text("log\n")
    os.utime(run / first, (start, start))
    os.utime(run / last, (end, end))


def test_bench_times_from_deck_and_log(tmp_path):
    write_run(tmp_path, "noise", "tt", 1000.0, 1003.5)
    write_run(tmp_path, "autozero", "ss_wcs_cold", 2000.0, 2010.0)
    times = report.bench_times(tmp_path)
    assert times == {("autozero", "ss_wcs_cold"): pytest.approx(10.0, rel=1e-6, abs=0), ("noise", "tt"): pytest.approx(3.5, rel=1e-6, abs=0)}


def test_command_bench_times(tmp_path):
    write_run(tmp_path, "weights", "tt", 1000.0, 1000.5)
    write_run(tmp_path, "transfer", "tt_sample_1", 3000.0, 3003.25, "command.log.cmd", "command.log")
    times = report.bench_times(tmp_path)
    assert times == {("transfer", "tt_sample_1"): pytest.approx(3.25, rel=1e-6, abs=0),
                     ("weights", "tt"): pytest.approx(0.5, rel=1e-6, abs=0)}


def test_command_run_without_log_fails(tmp_path):
    write_run(tmp_path, "transfer", "tt", 1000.0, 1001.0, "command.log.cmd", "command.log")
    (tmp_path / "spec" / "transfer" / "tt" / "command.log").unlink()
    with pytest.raises(report.ReportError, match="without a log"):
        report.bench_times(tmp_path)


def test_run_without_log_fails(tmp_path):
    write_run(tmp_path, "noise", "tt", 1000.0, 1001.0)
    (tmp_path / "spec" / "noise" / "tt" / "run.log").unlink()
    with pytest.raises(report.ReportError, match="without a log"):
        report.bench_times(tmp_path)


def test_main_prints_checks_and_benches(tmp_path, capsys):
    path = write_report(tmp_path)
    write_run(tmp_path, "noise", "tt", 1000.0, 1002.0)
    assert report.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "check spec" in out and "bench noise" in out and "2.0 s" in out


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"checks": {}}), json.dumps({"verdict": "pass", "checks": []})])
def test_missing_or_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    assert report.main([str(path)]) == 1


def test_spec_without_bench_runs_fails(tmp_path):
    assert report.main([str(write_report(tmp_path))]) == 1


def test_no_spec_check_needs_no_bench_runs(tmp_path):
    assert report.main([str(write_report(tmp_path, {"drc": {"status": "pass", "seconds": 5.0}}))]) == 0
