import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "logic.sp"
# runs of signoff sim on signoff/sar10.toml and of a whole sign-off run, at tt
RUNS = [ROOT / "build" / "signoff" / "sar10.sim.logic" / "spec" / "logic" / "tt" / "run.log",
        ROOT / "build" / "signoff" / "sar10" / "spec" / "logic" / "tt" / "run.log"]
IC = re.compile(r"v\((x\w+)\.x(\w+?)_S?DFF\w*\.net5\)=(0|\{vddd\})")
FIGURE = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", re.M)

# Counted by hand from rtl/sarlogic.sv with PD and START low:
# every flip-flop low is idle, and the release flip-flops free the logic without moving it;
# every flip-flop high is bit 0 (1_1111), which goes to end and then idle, two edges, with eoc high as D holds a result;
# 0_1010 has the active bit clear, so its next code is idle, one edge, and eoc falls there.
CYCLES_TO_IDLE = {"xzeros": 0, "xones": 2, "xillegal": 1}
EOC_AT_IDLE = {"xzeros": 0, "xillegal": 0}
# xrelease: PD falls between edges 1 and 2, the release flip-flops free the logic at edges 2 and 3, and with START
# already through its synchroniser the reset code follows at edge 4. xheld leaves bit 0 with start_seen high, so it
# reaches idle and starts nothing.
CONVERSIONS_STARTED = 1


def initial_states():
    text = re.sub(r"\n\+", " ", DECK.read_text())
    states = {}
    for line in text.splitlines():
        if line.startswith(".ic"):
            for copy, register, level in IC.findall(line):
                states.setdefault(copy, {})[register] = int(level != "0")
    return states


def code(bits):
    return sum(bits[f"state_{index}"] << index for index in range(5))


def test_deck_sets_every_flip_flop_of_the_set_copies():
    states = initial_states()
    for copy in ("xzeros", "xones", "xillegal", "xstop", "xrelease", "xheld"):
        assert len(states[copy]) == 36, copy


def test_set_states_are_the_ones_counted_by_hand():
    states = initial_states()
    assert code(states["xzeros"]) == 0 and not any(states["xzeros"].values())
    assert code(states["xones"]) == 0b11111 and all(states["xones"].values())
    illegal = states["xillegal"]
    assert code(illegal) == 0b01010
    assert {name for name, bit in illegal.items() if bit} == {
        "state_1", "state_3", "eoc", "lsb_free", "msb_free", "az", "raised_5", "track", "pd_release_0",
        "pd_release_1"}
    # bit 4 trial, and bit 0 with START seen
    assert code(states["xstop"]) == 0b11011 and states["xstop"]["pd_release_1"] == 1
    held = states["xheld"]
    assert code(held) == 0b11111 and held["start_seen"] == held["start_sync_1"] == 1


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(float(value))
    return found


def test_figures_parse_in_print_order():
    text = "cycles_to_idle = 0\ncycles_to_idle = 2\ncycles_to_idle = 1\nconversions_started = 1.000000e+00\n"
    assert figures(text) == {"cycles_to_idle": [0.0, 2.0, 1.0], "conversions_started": [1.0]}


@pytest.mark.xfail(reason="the logic bench has given no figures: its six copies reach signoff's 30 min time-out at tt "
                          "(signoff/pending, gigcap:cell:sarlogic)")
def test_run_at_tt_gives_the_hand_count():
    runs = [run for run in RUNS if run.exists()]
    if not runs:
        pytest.fail("no run of the logic bench at tt (signoff sim signoff/sar10.toml logic --corner tt)")
    found = figures(runs[0].read_text())
    # the deck prints the three set copies in the order zeros, ones, illegal
    assert found["cycles_to_idle"] == [float(CYCLES_TO_IDLE[copy]) for copy in ("xzeros", "xones", "xillegal")]
    assert found["eoc_at_idle"] == [float(EOC_AT_IDLE[copy]) for copy in ("xzeros", "xillegal")]
    assert found["comparator_on_at_idle"] == [0.0, 0.0, 0.0]
    assert found["conversions_started"] == [float(CONVERSIONS_STARTED)]
    assert found["comparator_on_before_pd"] == [1.0] and found["comparator_on_in_pd"] == [0.0]
    assert found["eoc_after_bit0"] == [1.0]
