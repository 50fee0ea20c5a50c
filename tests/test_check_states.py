import shutil
import subprocess
from pathlib import Path

import pytest

from gigcap.checks import states

CASES = Path(__file__).resolve().parent / "cases"
TOY = CASES / "states_toy.v"
REGISTERS = ("^s0$", "^s1$")


def run(netlist, tmp_path, limit=5):
    return states.check(netlist, "toy", REGISTERS, limit, tmp_path)


def test_toy_sequencer_reaches_idle_by_hand_count(tmp_path):
    picked, (figures, misses, eoc_high) = run(TOY, tmp_path)
    assert [flop[1] for flop in picked] == ["s0", "s1"]
    # 01 -> 10 -> 00 takes two edges, 10 and 11 one
    assert figures == {"cycles_to_idle": 2, "never_idle": 0, "comparator_on_at_idle": 0, "eoc_at_idle": 0}
    assert misses == [] and eoc_high == []


def test_limit_just_below_the_longest_path_fails(tmp_path):
    _, (figures, misses, _) = run(TOY, tmp_path, limit=1)
    assert figures["never_idle"] == 1 and figures["cycles_to_idle"] == 2
    assert misses == ["state 1 does not reach idle within 1 cycles"]


def test_patched_copy_that_loops_fails(tmp_path):
    shutil.copy(TOY, tmp_path / "states_toy.v")
    done = subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "states_toy_loop.patch")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    _, (figures, misses, _) = run(tmp_path / "states_toy.v", tmp_path)
    assert figures["never_idle"] == 3 and figures["cycles_to_idle"] == 6
    assert len(misses) == 3


def test_main_exit_codes(tmp_path, capsys):
    arguments = ["--netlist", str(TOY), "--top", "toy", "--registers", *REGISTERS, "--work", str(tmp_path)]
    assert states.main(arguments + ["--limit", "2"]) == 0
    assert "cycles_to_idle = 2" in capsys.readouterr().out
    assert states.main(arguments + ["--limit", "1"]) == 1


@pytest.mark.parametrize("text, expected", [
    (None, "cannot read"),
    ("module other (a);\ninput a;\nendmodule\n", "no module toy"),
    ("module toy (clk);\ninput clk;\nendmodule\n", "clock gates"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, text, expected):
    path = tmp_path / "netlist.v"
    if text is not None:
        path.write_text(text)
    with pytest.raises(states.StatesError, match=expected):
        states.read(path, "toy")


def test_pattern_that_matches_nothing_fails():
    _, flops, _ = states.read(TOY, "toy")
    with pytest.raises(states.StatesError, match="state_q"):
        states.chosen(flops, ["state_q"])


@pytest.mark.parametrize("output, expected", [
    ("state 0 cycles 0 comp_en 0 eoc 0\nstate 1 cycles x comp_en 0 eoc 0\n", "unreadable"),
    ("state 0 cycles 0 comp_en 0 eoc 0\n", "1 of 2 states"),
    ("state 0 cycles 0 comp_en 0 eoc 0\nstate 0 cycles 1 comp_en 0 eoc 0\n", "twice"),
    ("", "2 of 2 states"),
])
def test_garbled_simulation_output_fails(output, expected):
    with pytest.raises(states.StatesError, match=expected):
        states.parse(output, 2)


@pytest.mark.parametrize("cycles", [(2, 5), (5, 2)])
def test_largest_cycles_in_both_orders(cycles):
    found = {index: (value, "0", "0") for index, value in enumerate(cycles)}
    figures, misses, _ = states.judge(found, 17)
    assert figures["cycles_to_idle"] == 5 and misses == []


def test_comparator_on_at_idle_is_a_miss_and_eoc_is_counted():
    found = {0: (0, "0", "0"), 1: (3, "1", "0"), 2: (4, "0", "1"), 3: (1, "x", "0")}
    figures, misses, eoc_high = states.judge(found, 17)
    assert figures["comparator_on_at_idle"] == 2 and figures["eoc_at_idle"] == 1
    assert misses == ["state 1 reaches idle with comp_en 1", "state 3 reaches idle with comp_en x"]
    assert eoc_high == [2]


def test_conversion_length_follows_the_sizing(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"n_az": 3}')
    assert states.conversion_length(path) == 16
    path.write_text('{"clock_hz": 1}')
    with pytest.raises(states.StatesError, match="n_az"):
        states.conversion_length(path)
