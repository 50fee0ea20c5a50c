import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sarlogic.sv"
BENCH = ROOT / "tb" / "sarlogic_tb.sv"
SIZING = ROOT / "design" / "sar10.sizing.json"


def declared_length(text):
    found = re.findall(r"\b(?:parameter|localparam)\s+int\s+N_AZ\s*=\s*(\S+?)\s*[;,)\n]", text)
    if len(found) != 1:
        raise ValueError(f"expected one declaration of N_AZ, found {len(found)}")
    if not found[0].isdigit():
        raise ValueError(f"N_AZ is not a number: {found[0]}")
    return int(found[0])


def sized_length():
    return json.loads(SIZING.read_text())["n_az"]


def test_rtl_auto_zero_length_is_the_sizing_one():
    assert declared_length(RTL.read_text()) == sized_length()


def test_bench_auto_zero_length_is_the_sizing_one():
    assert declared_length(BENCH.read_text()) == sized_length()


def test_sizing_length_fits_the_sequencer_code():
    # the active count runs from 4 - N_AZ to 15
    assert 1 <= sized_length() <= 4


def test_another_length_in_the_rtl_is_seen():
    text = RTL.read_text().replace(f"N_AZ = {sized_length()}", f"N_AZ = {sized_length() + 1}")
    assert declared_length(text) == sized_length() + 1


def test_missing_declaration_fails():
    with pytest.raises(ValueError, match="found 0"):
        declared_length("module sarlogic; endmodule\n")


def test_two_declarations_fail():
    with pytest.raises(ValueError, match="found 2"):
        declared_length("parameter int N_AZ = 4,\nlocalparam int N_AZ = 3;\n")


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        declared_length("  parameter int N_AZ = four\n")
