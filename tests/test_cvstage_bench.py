import dataclasses
import json
import re

import pytest

from gigcap import corners, cvstage
from gigcap.benches import cvstage as bench
from gigcap.benches.cvstage import BenchError, Case


@pytest.fixture(scope="module")
def stage():
    return cvstage.size(cvstage.Front())


# deck

def test_deck_counts_every_unit(stage):
    text = bench.deck(bench.CASES[2], stage)
    cmim = [line for line in text.splitlines() if line.startswith("x") and "cap_cmim" in line]
    trims = 4 * (2 ** stage.trim_bits - 1)
    assert len(cmim) == 2 * stage.cf_units + trims + 2 * stage.comp_count
    assert len(re.findall(r"sg13_hv_nmos", text)) == 2
    assert not re.search(r"(?m)^x.*\bm=", text)
    # codes 11 and 10 beside CRu and CRd put 21 units on the common plate
    assert sum(1 for line in cmim if line.split()[2] == "cp") == 21


def test_uncompensated_deck_has_no_compensation(stage):
    text = bench.deck(bench.CASES[3], stage)
    assert "drive cap_cmim" not in text


@pytest.mark.parametrize("trim", [(0, 32, 0, 0), (0, -1, 0, 0), (0, 0, 0), (0, 1.0, 0, 0), (True, 0, 0, 0)])
def test_deck_refuses_bad_trim(stage, trim):
    with pytest.raises(BenchError):
        bench.deck(Case("bad", 20e-12, 20e-12, 20e-12, 20e-12, trim=trim), stage)


def test_deck_refuses_garbled_sensor(stage):
    with pytest.raises(cvstage.SizingError):
        bench.deck(Case("bad", float("nan"), 20e-12, 20e-12, 20e-12), stage)


# expected values

def test_expected_of_a_symmetric_case_follows_the_gain_factor(stage):
    equation, output, common = bench.expected(bench.CASES[0], stage, 3.3)
    idle = 2 * (2 ** stage.trim_bits - 1) * stage.trim_unit_f
    gain = cvstage.gain_factor(4 * bench.BASE + cvstage.FULL_SCALE, stage.comp_f, idle, stage.cf_f)
    assert equation == pytest.approx(cvstage.FULL_SCALE / stage.cf_f * 1.65, rel=1e-12)
    assert output == pytest.approx(equation * gain, rel=1e-12)


def test_expected_of_the_offset_case_against_hand(stage):
    # node 1 is 0.6 pF heavier, and the sensors leave 0.6 pF - 21 units of charge on the common plate
    unit, cf, comp = stage.trim_unit_f, stage.cf_f, stage.comp_f
    idle = 62 * unit
    charge = [(40.6e-12 - comp) * -1.65, (40e-12 + 21 * unit - comp) * -1.65]
    nodes = [40.6e-12 + comp + idle, 40e-12 + 21 * unit + comp + 41 * unit]
    common = sum(charge) / (sum(nodes) + 2 * cf)
    hand = ((nodes[0] - nodes[1]) * common - (charge[0] - charge[1])) / cf
    assert bench.expected(bench.CASES[2], stage, 3.3)[1:] == pytest.approx((hand, common), rel=1e-12)


# comparison

def test_compare_at_and_just_past_tolerance():
    assert bench.compare(1.0 + 0.0019 * 2.5, 1.0, 2.5)
    assert not bench.compare(1.0 + 0.0021 * 2.5, 1.0, 2.5)
    assert not bench.compare(1.0 - 0.0021 * 2.5, 1.0, 2.5)
    assert not bench.compare(2.0, 1.0, 2.5)


@pytest.mark.parametrize("values", [(float("nan"), 1.0, 2.5), (1.0, None, 2.5), (1.0, 1.0, 0.0), (1.0, 1.0, -2.5)])
def test_compare_refuses_garbled(values):
    with pytest.raises((BenchError, cvstage.SizingError)):
        bench.compare(*values)


# one case in ngspice at tt

def test_full_scale_case_at_tt(stage, tmp_path):
    row = bench.run_case(bench.CASES[0], stage, corners.named("tt"), tmp_path)
    assert row["within"]
    assert row["bench_v"] == pytest.approx(row["closed_form_v"], rel=1e-3)
    assert row["input_step_v"] == pytest.approx(row["input_step_hand_v"], abs=1e-3)


def test_halved_feedback_misses(stage, tmp_path):
    halved = dataclasses.replace(stage, cf_units=stage.cf_units // 2 + 1)
    row = bench.run_case(bench.CASES[0], halved, corners.named("tt"), tmp_path)
    assert not row["within"]


def test_main_runs_every_case(tmp_path):
    assert bench.main(["--out", str(tmp_path)]) == 0
    rows = json.loads((tmp_path / "bench.json").read_text())["rows"]
    assert [row["case"] for row in rows] == [case.name for case in bench.CASES]
    assert all(row["within"] for row in rows)
