import json
import os
from pathlib import Path

import pytest

from gigcap.views import pins, symbol, verilog

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sar10.sizing.json"
COMMITTED = ROOT / "views"
TOP_NETLIST = ROOT / "build" / "netlists" / "sar10.spice"


def write_sizing(folder, clock=625000, n_az=4):
    path = folder / "sizing.json"
    path.write_text(json.dumps({"clock_hz": clock, "n_az": n_az, "predictions": {"conversion_cycles": 13 + n_az}}))
    return path


# pin table

def test_pin_table_order_and_directions():
    assert pins.ports() == ["VIN", "CLK", "START", "PD", *(f"D{bit}" for bit in range(9, -1, -1)), "EOC", "VDDA",
                            "VDDD", "VSS"]
    directions = {pin.name: pin.direction for pin in pins.PINS}
    assert directions == {"VIN": "input", "CLK": "input", "START": "input", "PD": "input", "D": "output",
                          "EOC": "output", "VDDA": "supply", "VDDD": "supply", "VSS": "ground"}


def test_top_netlist_has_the_pin_table_ports():
    if not TOP_NETLIST.is_file():
        if os.environ.get("GIGCAP_LAYOUT") == "1":
            pytest.fail(f"{TOP_NETLIST} is missing although GIGCAP_LAYOUT=1")
        pytest.skip(f"{TOP_NETLIST} is not built (make netlists; GIGCAP_LAYOUT=1 makes its absence a failure)")
    lines = [line.split() for line in TOP_NETLIST.read_text().splitlines() if line.lower().startswith(".subckt sar10 ")]
    assert len(lines) == 1
    assert lines[0][2:] == pins.ports()


# symbol

def test_symbol_netlists_in_xschem_with_every_pin_in_place(tmp_path):
    path = tmp_path / "sar10.sym"
    path.write_text(symbol.symbol())
    found = symbol.check(path, tmp_path / "check")
    assert found == (pins.ports(), pins.ports(), pins.ports())
    assert symbol.mismatches(*found, pins.ports()) == []


def test_symbol_with_two_pin_names_swapped_is_seen(tmp_path):
    text = symbol.symbol()
    text = text.replace("name=CLK dir", "name=SWAP dir").replace("name=START dir", "name=CLK dir")
    text = text.replace("name=SWAP dir", "name=START dir")
    path = tmp_path / "sar10.sym"
    path.write_text(text)
    pin_names, nets, netlisted = symbol.check(path, tmp_path / "check")
    assert pin_names[1:3] == ["START", "CLK"] and nets[1:3] == ["CLK", "START"]
    assert len(symbol.mismatches(pin_names, nets, netlisted, pins.ports())) == 2


def test_symbol_with_a_pin_moved_is_seen(tmp_path):
    text = symbol.symbol()
    assert "B 5 -142.5 -52.5 -137.5 -47.5 {name=PD dir=in}" in text
    path = tmp_path / "sar10.sym"
    path.write_text(text.replace("B 5 -142.5 -52.5 -137.5 -47.5 {name=PD", "B 5 -142.5 -32.5 -137.5 -27.5 {name=PD"))
    pin_names, nets, netlisted = symbol.check(path, tmp_path / "check")
    assert pin_names == pins.ports() and nets[3] != "PD"
    assert symbol.mismatches(pin_names, nets, netlisted, pins.ports())


def test_symbol_that_xschem_cannot_read_fails(tmp_path):
    path = tmp_path / "sar10.sym"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\nB 5 {name=\n")
    with pytest.raises(symbol.SymbolError):
        symbol.check(path, tmp_path / "check")


def test_committed_symbol_is_the_generated_one():
    assert (COMMITTED / "sar10.sym").read_text() == symbol.symbol()


# behavioural Verilog

def test_view_takes_n_az_and_clock_from_the_sizing(tmp_path):
    text = verilog.module(*verilog.sized(write_sizing(tmp_path, 500000, 2)))
    assert "parameter int  N_AZ = 2," in text and "parameter real CLOCK_HZ = 500000.0" in text
    assert "input  real  VIN" in text and "input  real  VDDA" in text and "input  real  VSS" in text


@pytest.mark.parametrize("clock, n_az", [(0, 4), (625000, 0), (625000, 5), (625000, 2.0), ("fast", 4)])
def test_unusable_sizing_fails(tmp_path, clock, n_az):
    with pytest.raises(verilog.ViewError):
        verilog.sized(write_sizing(tmp_path, clock, n_az))


def test_garbled_or_missing_sizing_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"clock_hz": 625000, "n_az": ')
    with pytest.raises(verilog.ViewError):
        verilog.sized(path)
    with pytest.raises(verilog.ViewError):
        verilog.sized(tmp_path / "none.json")


def test_bench_passes_and_conversion_length_is_the_predicted_one(tmp_path):
    view = tmp_path / "sar10.v"
    view.write_text(verilog.module(*verilog.sized(SIZING)))
    # 1 reset, 1 track, N_az auto-zero, 10 trials and the end cycle
    assert verilog.bench(view, tmp_path / "bench") == verilog.predicted_cycles(SIZING) == 17


def test_shorter_auto_zero_gives_a_shorter_conversion(tmp_path):
    view = tmp_path / "sar10.v"
    view.write_text(verilog.module(625000.0, 2))
    assert verilog.bench(view, tmp_path / "bench") == 15


def test_comparator_one_lsb_off_fails_the_bench(tmp_path):
    text = verilog.module(*verilog.sized(SIZING))
    assert "held * CODES >=" in text
    view = tmp_path / "sar10.v"
    view.write_text(text.replace("held * CODES >=", "held * CODES - (VDDA - VSS) >="))
    with pytest.raises(verilog.ViewError, match="FAIL VIN"):
        verilog.bench(view, tmp_path / "bench")


def test_pd_that_needs_the_clock_fails_the_bench(tmp_path):
    rtl = verilog.RTL.read_text()
    assert "always_ff @(posedge clk or posedge pd)" in rtl
    slow = tmp_path / "sarlogic.sv"
    slow.write_text(rtl.replace("always_ff @(posedge clk or posedge pd)", "always_ff @(posedge clk)"))
    view = tmp_path / "sar10.v"
    view.write_text(verilog.module(*verilog.sized(SIZING)))
    with pytest.raises(verilog.ViewError, match="EOC still high"):
        verilog.bench(view, tmp_path / "bench", rtl=slow)


def test_committed_view_is_the_generated_one():
    assert (COMMITTED / "sar10.v").read_text() == verilog.module(*verilog.sized(SIZING))
