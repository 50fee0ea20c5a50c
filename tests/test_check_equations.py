import math
import re

import numpy as np
import pytest

from gigcap import ngspice
from gigcap.checks import equations as check


def row(difference, what="code 511", vin=1.65):
    return (what, vin, 1.0 + difference, 1.0)


def test_limit_is_judged_on_the_largest_difference():
    assert check.judge([row(0.49e-3)])[1]
    assert not check.judge([row(0.51e-3)])[1]
    assert not check.judge([row(-0.51e-3)])[1]
    assert check.judge([row(-0.49e-3)])[1]


def test_worst_row_is_found_in_either_order_and_sign():
    small, large = row(0.1e-3, "code 1"), row(-0.3e-3, "code 1023")
    assert check.judge([small, large])[0] is large
    assert check.judge([large, small])[0] is large
    assert check.judge([row(0.3e-3, "a"), row(-0.1e-3, "b")])[0][0] == "a"


def test_no_rows_or_nan_fail():
    with pytest.raises(check.CheckError):
        check.judge([])
    with pytest.raises(check.CheckError, match="not a number"):
        check.judge([row(0.0), ("code 1", 0.05, math.nan, 1.0)])


def closed_at(waveform, times):
    values = [float(number) for number in re.findall(r"[-+0-9.e]+", waveform)]
    return np.interp(times, values[0::2], values[1::2]) > 0.4


def test_plate_switches_break_before_make():
    times = check.schedule(check.CODES)
    steps = np.arange(0, times["stop"], 1e-9)
    for bit in list(range(10)) + [None]:
        closed = sum(closed_at(check.pulse(spans), steps).astype(int)
                     for spans in check.plate_controls(check.CODES, bit, times))
        assert closed.max() == 1, bit


def test_sequence_follows_the_converter():
    times = check.schedule(check.CODES)
    period = check.PERIOD
    assert times["lsb_release"] < times["track"] < times["msb_release"] < times["az_open"] < times["trials"][0]
    assert times["msb_release"] - times["track"] == pytest.approx(period / 2, rel=1e-6, abs=0)
    assert times["az_open"] - times["msb_release"] == pytest.approx(check.N_AZ * period, rel=1e-6, abs=0)
    assert times["trials"][0] - times["az_open"] == pytest.approx(period / 2, rel=1e-6, abs=0)

    # plates at VIN from the track edge to the first trial, the termination at VSS in every trial
    vin, high, low = check.plate_controls(check.CODES, None, times)
    assert vin == [(times["track"] + check.GAP, times["trials"][0])] and not high
    vin, high, low = check.plate_controls([512, 511], 9, check.schedule([512, 511]))
    assert len(high) == 1 and len(low) == 2


def test_sequence_times_in_clock_periods():
    period = check.PERIOD
    assert check.rising(3) == pytest.approx(3 * period, rel=1e-12, abs=0)
    assert check.falling(3) == pytest.approx(3.5 * period, rel=1e-12, abs=0)
    codes = [512, 511, 256]
    times = check.schedule(codes)
    # one idle period, the reset period, then the track period and N_AZ periods of auto-zero
    first = 2 + check.N_AZ + 1
    assert times["lsb_release"] == pytest.approx(1.5 * period, rel=1e-12, abs=0)
    assert times["track"] == pytest.approx(2 * period, rel=1e-12, abs=0)
    assert times["trials"] == pytest.approx([(first + index) * period for index in range(3)], rel=1e-12, abs=0)
    assert times["stop"] == pytest.approx((first + 3) * period, rel=1e-12, abs=0)
    # the node is sampled before the auto-zero switch opens, and each trial is read a tenth of a period before
    # the next edge
    assert times["sample"] == pytest.approx(times["az_open"] - period / 10, rel=1e-12, abs=0)
    assert times["ends"] == pytest.approx([(first + index + 0.9) * period for index in range(3)], rel=1e-12, abs=0)


def test_plates_float_only_in_the_break_gaps():
    times = check.schedule(check.CODES)
    steps = np.arange(0, times["stop"], 1e-9)
    edges = np.array([times["track"]] + times["trials"])
    for bit in list(range(10)) + [None]:
        closed = sum(closed_at(check.pulse(spans), steps).astype(int)
                     for spans in check.plate_controls(check.CODES, bit, times))
        floating = steps[closed == 0]
        assert floating.min() > edges[0], bit
        since = floating - edges[np.searchsorted(edges, floating, side="right") - 1]
        assert since.max() < check.GAP + check.EDGE, bit


def test_bridge_is_drawn_near_its_equation():
    side, length, par_msb, par_lsb = check.drawn()
    # hand values at 1.5 fF/um2 and 40 aF/um: a 14 um unit is 296.24 fF
    unit = 296.24e-15
    assert par_msb >= 0.1 * 31 * unit and par_lsb >= 0.1 * 32 * unit
    bridge = 1.5e-15 * side * length + 2 * 40e-18 * (side + length)
    assert bridge == pytest.approx((32 * unit + par_lsb) / 31, rel=1e-9, abs=0)


def test_parasitics_are_twelve_percent_of_each_side():
    assert check.PARASITIC_SHARE == 0.12
    # the deck's MSB node carries bits 9 to 5, 31 units, and its LSB node bits 4 to 0 and the termination, 32
    text = check.deck(1.65)
    units = {node: len(re.findall(rf"^xc_\w+ {node} p_\w+ cap_cmim w=14u l=14u$", text, re.M))
             for node in ("msb", "lsb")}
    assert units == {"msb": 31, "lsb": 32}
    _, _, par_msb, par_lsb = check.drawn()
    unit = 296.24e-15
    assert par_msb == pytest.approx(0.12 * 31 * unit, rel=1e-12, abs=0)
    assert par_lsb == pytest.approx(0.12 * 32 * unit, rel=1e-12, abs=0)
    drawn = {name: float(value) for name, value in re.findall(r"^(cpar_msb|cpar_lsb) \w+ 0 (\S+)$", text, re.M)}
    assert drawn["cpar_msb"] == pytest.approx(par_msb, rel=1e-8, abs=0)
    assert drawn["cpar_lsb"] == pytest.approx(par_lsb, rel=1e-8, abs=0)


def test_a_missing_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: {"cu_ff": 296.0, "cs_ff": 342.0})
    with pytest.raises(ngspice.SimulationError, match="printed no"):
        check.simulate(0.05, tmp_path)


def test_check_passes_on_the_kit(tmp_path, capsys):
    assert check.main(["--out", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    largest = float(re.search(r"largest difference ([-+0-9.]+) mV", text)[1])
    assert abs(largest) < 0.5
    assert len(re.findall(r"^vin .* code \d+ ", text, re.M)) == len(check.INPUTS) * len(check.CODES)


def test_a_failed_run_fails_the_check(monkeypatch, tmp_path, capsys):
    def crashed(*args, **kwargs):
        raise ngspice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(ngspice, "run", crashed)
    assert check.main(["--out", str(tmp_path)]) == 1
    assert "check-equations: ngspice exited with 1" in capsys.readouterr().err
