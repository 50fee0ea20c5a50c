import subprocess
from pathlib import Path

import pytest

from gigcap import corners, ngspice
from gigcap.ngspice import SimulationError

DIVIDER = """.param vdd=5 vddd=2
v1 a 0 {vdd}
r1 a b 2k
r2 b 0 1k
v2 c 0 {vddd}
r3 c d 1k
r4 d 0 1k
.control
op
let vb = v(b)
let vd = v(d)
print vb vd
.endc
"""

FAILED_MEASURE = """No. of Data Rows : 108
top                 =  3.300000e+00 at=  1.000000e-06
 meas tran {name} when v(a)=5 rise=1 failed!

mid                 =  1.650000e+00
Note: Simulation executed from .control section

Error: measure  {name}  when(WHEN) : out of interval
"""


@pytest.fixture(scope="module")
def typical():
    return corners.named("tt")


# parse

def test_values_are_read():
    log = ("Circuit: * gigcap run at tt\n"
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "vb = 1.1000000000e+00\n"
           "  g_us_0 = 7.78e+01\n"
           "top                 =  3.300000e+00 at=  1.000000e-06\n"
           "mean_v              =  1.650000e+00 from=  0.000000e+00 to=  1.000000e-06\n")
    assert ngspice.parse(log) == {"vb": 1.1, "g_us_0": 77.8, "top": 3.3, "mean_v": 1.65}


@pytest.mark.parametrize("returncode", [1, -9])
def test_nonzero_exit_raises(returncode):
    with pytest.raises(SimulationError, match=f"exited with {returncode}"):
        ngspice.parse("vb = 1.1\n", returncode)


@pytest.mark.parametrize("line", [
    "Error: RHS \"v(nonode)\" invalid",
    "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-20: trouble with node \"out\"",
    "Error: no such vector qq",
    "print: no such vector qq",
])
def test_error_line_raises(line):
    with pytest.raises(SimulationError):
        ngspice.parse(f"vb = 1.1\n{line}\nvd = 0.6\n")


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "-inf", "NaN"])
def test_value_that_is_not_finite_raises(text):
    with pytest.raises(SimulationError, match="vn_in_uv"):
        ngspice.parse(f"vb = 1.1\nvn_in_uv = {text}\n")


def test_failed_measure_in_may_fail_is_accepted():
    values = ngspice.parse(FAILED_MEASURE.format(name="fall_at"), may_fail=("fall_at", "rise_at"))
    assert values == {"top": 3.3, "mid": 1.65}


@pytest.mark.parametrize("name", ["cross", "fall_at_late", "fall"])
def test_failed_measure_not_in_may_fail_raises(name):
    with pytest.raises(SimulationError, match=f"measure  {name} "):
        ngspice.parse(FAILED_MEASURE.format(name=name), may_fail=("fall_at", "rise_at"))


def test_failed_measure_raises_next_to_an_allowed_one():
    log = FAILED_MEASURE.format(name="fall_at") + "Error: measure  cross  when(WHEN) : out of interval\n"
    with pytest.raises(SimulationError, match="cross"):
        ngspice.parse(log, may_fail=("fall_at",))


@pytest.mark.parametrize("log, phrase", [
    ("Note: Simulation executed from .control section\n\n"
     "Warning: 'r1 a b' is not a valid resistor instance line, ignored!\n", "is not a valid resistor instance line"),
    ("Note: Simulation executed from .control section\n  \n\t  Error: unknown subckt: x1 a b nodevice\n",
     "Error: unknown subckt: x1 a b nodevice"),
])
def test_error_after_blank_line_keeps_its_text(log, phrase):
    with pytest.raises(SimulationError) as raised:
        ngspice.parse(log, where="deck")
    assert phrase in str(raised.value)
    assert str(raised.value).removeprefix("deck:").strip()


def test_error_in_mid_line_is_reported_whole():
    log = "\nWarning: 'r1 a b' is not a valid resistor instance line, ignored!\n"
    with pytest.raises(SimulationError, match="'r1 a b' is not a valid"):
        ngspice.parse(log)


def test_garbled_value_is_not_read():
    values = ngspice.parse("vb = 1.1.1\nvd = 0.6\n")
    assert "vb" not in values
    with pytest.raises(SimulationError, match="vb"):
        ngspice.need(values, "vb", "vd")


# need

def test_need_returns_values_in_the_order_asked():
    values = {"vb": 1.1, "vd": 0.6, "top": 3.3}
    assert ngspice.need(values, "vd", "top", "vb") == [0.6, 3.3, 1.1]
    assert ngspice.need(values, "vb", "vd") == [1.1, 0.6]


def test_need_raises_for_a_missing_name():
    with pytest.raises(SimulationError, match="vx"):
        ngspice.need({"vb": 1.1}, "vb", "vx")


def test_need_raises_for_an_empty_log():
    with pytest.raises(SimulationError):
        ngspice.need(ngspice.parse(""), "vb")


# run

def test_divider_at_typical(typical, tmp_path):
    values = ngspice.run(DIVIDER, typical, tmp_path / "divider")
    assert ngspice.need(values, "vb", "vd") == pytest.approx([3.3 / 3, 1.2 / 2], rel=1e-9, abs=0)
    assert (tmp_path / "divider" / "run.log").is_file()


def test_params_win_over_the_deck(typical, tmp_path):
    values = ngspice.run(DIVIDER, typical, tmp_path / "divider", params={"vdd": 3.0})
    assert ngspice.need(values, "vb", "vd") == pytest.approx([1.0, 0.6], rel=1e-9, abs=0)


@pytest.mark.parametrize("card", ["r1 a b", "v1 a 0 {vdd*(}"], ids=["resistor", "expression"])
def test_deck_with_syntax_error_raises(typical, tmp_path, card):
    body = DIVIDER.replace("r1 a b 2k", card) if card.startswith("r1") else DIVIDER.replace("v1 a 0 {vdd}", card)
    assert body != DIVIDER
    with pytest.raises(SimulationError):
        ngspice.run(body, typical, tmp_path / "broken")


def test_missing_netlist_raises(typical, tmp_path):
    with pytest.raises(SimulationError):
        ngspice.run(DIVIDER, typical, tmp_path / "divider", netlists=[tmp_path / "absent.spice"])


def test_missing_vector_warning_fails():
    log = "Warning from checkvalid: vector qq is not available or has zero length.\nvd = 0.6\n"
    with pytest.raises(SimulationError, match="qq is not available"):
        ngspice.parse(log)


@pytest.mark.parametrize("log", [
    "vb = 1.1\nvd = 0.6\nvb = 1.2\n",
    "top                 =  3.300000e+00 at=  1.000000e-06\nTOP = 3.3\n",
], ids=["print", "measure_then_print"])
def test_name_printed_twice_raises(log):
    with pytest.raises(SimulationError, match="printed twice"):
        ngspice.parse(log)


def test_exit_code_of_ngspice_fails_the_run(typical, tmp_path, monkeypatch):
    def finished(*args, **kwargs):
        return subprocess.CompletedProcess(args[0], 1, "vb = 1.1\nvd = 0.6\n", "")

    monkeypatch.setattr(subprocess, "run", finished)
    with pytest.raises(SimulationError, match="exited with 1"):
        ngspice.run(DIVIDER, typical, tmp_path / "divider")


def test_time_out_fails_the_run(typical, tmp_path, monkeypatch):
    def slow(*args, **kwargs):
        assert kwargs["timeout"] == 5
        raise subprocess.TimeoutExpired(args[0], kwargs["timeout"])

    monkeypatch.setattr(subprocess, "run", slow)
    with pytest.raises(SimulationError, match="ran past 5 s"):
        ngspice.run(DIVIDER, typical, tmp_path / "divider", timeout=5)


def test_run_sets_no_time_out_by_default(typical, tmp_path, monkeypatch):
    seen = {}
    real = subprocess.run

    def watched(*args, **kwargs):
        seen.update(kwargs)
        return real(*args, **kwargs)

    monkeypatch.setattr(subprocess, "run", watched)
    ngspice.run(DIVIDER, typical, tmp_path / "divider")
    assert seen["timeout"] is None


def test_missing_ngspice_fails_the_run(typical, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        ngspice.run(DIVIDER, typical, tmp_path / "divider")


def test_real_non_zero_exit_fails(typical, tmp_path):
    # an include of a file that does not exist makes ngspice stop with a non-zero code in batch mode
    with pytest.raises(SimulationError):
        ngspice.run(DIVIDER.replace(".control", ".include /nonexistent/absent.lib\n.control"), typical,
                    tmp_path / "divider")


MISMATCH_DECK = ngspice.deck_body(Path(__file__).parent / "cases" / "cmim_10um.sp")


def test_seed_repeats_a_mismatch_draw(typical, tmp_path):
    folder = ngspice.models(typical)[2].split()[1].rsplit("/", 1)[0]
    libraries = [f".lib {folder}/cornerCAP.lib cap_typ_mismatch"]
    found = [ngspice.run(MISMATCH_DECK, typical, tmp_path / f"run{index}", seed=seed, libraries=libraries)["c_ff"]
             for index, seed in enumerate((5, 5, 6))]
    assert found[0] == found[1] != found[2]
    assert found[0] == pytest.approx(151.6, rel=0.01, abs=0)
