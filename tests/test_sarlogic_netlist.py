import json
import os
import re
from pathlib import Path

import pytest

from gigcap.generators import sarlogic

CASES = Path(__file__).resolve().parent / "cases"
TOY = CASES / "sarlogic_routed_toy.v"
KIT = CASES / "sarlogic_kit_toy.spice"
ROOT = Path(__file__).resolve().parent.parent
ROUTED = ROOT / "build" / "sarlogic" / "results" / "ihp-sg13g2" / "sarlogic" / "base" / "6_final.v"

PORTS = ("clk start pd comp d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] eoc comp_en az msb_hold lsb_reset "
         "track plate[9] plate[8] plate[7] plate[6] plate[5] plate[4] plate[3] plate[2] plate[1] plate[0] VDD VSS")


def generate(tmp_path, netlist=TOY, kit=KIT):
    out = tmp_path / "sarlogic.spice"
    cells = tmp_path / "cells.json"
    code = sarlogic.main(["--netlist", str(netlist), "--out", str(out), "--cells", str(cells), "--kit", str(kit)])
    return code, out, cells


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def edited(tmp_path, old, new):
    text = TOY.read_text()
    assert old in text
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new))
    return path


def test_ports_in_order(tmp_path):
    code, out, _ = generate(tmp_path)
    assert code == 0
    subckt = [line for line in out.read_text().splitlines() if line.startswith(".subckt")]
    assert subckt == [f".subckt sarlogic {PORTS}"]


def test_instances_in_the_kit_pin_order(tmp_path):
    _, out, cells = generate(tmp_path)
    found = {words[0]: words[1:] for words in instances(out.read_text())}
    assert found == {
        "x101": ["000", "pd", "VDD", "VSS", "sg13g2_inv_1"],
        "xstate_0_DFF_PN0": ["state_0", "clk", "comp", "000", "VDD", "VSS", "sg13g2_dfrbpq_1"],
        "xstate_0_DFF_PN0_1": ["net1", "VDD", "VSS", "sg13g2_tiehi"],
        "x102": ["d[3]", "state_0", "net1", "VDD", "VSS", "sg13g2_nand2_1"],
        "xoutput1": ["plate[9]", "state_0", "VDD", "VSS", "sg13g2_buf_1"],
        # the open output gets a net of its own
        "x103": ["103_X_open", "start", "comp", "state_0", "VDD", "VSS", "sg13g2_mux2_1"],
    }
    record = json.loads(cells.read_text())
    assert record["cells"] == 6 and record["types"]["sg13g2_dfrbpq_1"] == 1 and "sg13g2_fill_1" not in record["types"]


def test_missing_netlist_fails(tmp_path, capsys):
    code, out, _ = generate(tmp_path, netlist=tmp_path / "absent.v")
    assert code == 1 and not out.exists()
    assert "cannot read the routed netlist" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, capsys):
    code, out, _ = generate(tmp_path, kit=tmp_path / "nokit.spice")
    assert code == 1 and not out.exists()
    assert "cannot read the kit's stdcell netlist" in capsys.readouterr().err


def test_unset_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sarlogic.NetlistError, match="PDK_ROOT"):
        sarlogic.kit_netlist()


def test_cell_unknown_to_the_kit_fails(tmp_path, capsys):
    netlist = edited(tmp_path, "sg13g2_buf_1 output1", "sg13g2_nokit_1 output1")
    code, out, _ = generate(tmp_path, netlist=netlist)
    assert code == 1 and not out.exists()
    assert "sg13g2_nokit_1, which the kit's stdcell netlist does not hold" in capsys.readouterr().err


def test_pin_unknown_to_the_cell_fails(tmp_path):
    netlist = edited(tmp_path, ".X(plate[9])", ".Z(plate[9])")
    with pytest.raises(sarlogic.NetlistError, match=r"connects Z"):
        ports, found = sarlogic.read_verilog(netlist)
        sarlogic.netlist(ports, found, sarlogic.kit_cells(KIT), netlist)


def test_missing_port_fails(tmp_path):
    netlist = edited(tmp_path, " output track;\n", "")
    ports, found = sarlogic.read_verilog(netlist)
    with pytest.raises(sarlogic.NetlistError, match=r"missing \['track'\]"):
        sarlogic.netlist(ports, found, sarlogic.kit_cells(KIT), netlist)


def test_assign_fails(tmp_path):
    netlist = edited(tmp_path, "endmodule", " assign eoc = comp;\nendmodule")
    with pytest.raises(sarlogic.NetlistError, match="assign"):
        sarlogic.read_verilog(netlist)


def test_garbled_connection_fails(tmp_path):
    netlist = edited(tmp_path, ".B(net1));", ".B(net1), 1'b0);")
    with pytest.raises(sarlogic.NetlistError, match="cannot read the connections of _102_"):
        sarlogic.read_verilog(netlist)


def test_nets_that_collapse_to_one_name_fail(tmp_path):
    netlist = edited(tmp_path, ".B(net1));", ".B(\\state$0 ));")
    ports, found = sarlogic.read_verilog(netlist)
    with pytest.raises(sarlogic.NetlistError, match="both become state_0"):
        sarlogic.netlist(ports, found, sarlogic.kit_cells(KIT), netlist)


def test_toy_cells_have_the_kit_port_order():
    if "PDK_ROOT" not in os.environ:
        pytest.skip("PDK_ROOT is not set")
    kit = sarlogic.kit_cells(sarlogic.kit_netlist())
    for name, ports in sarlogic.kit_cells(KIT).items():
        assert kit[name] == ports


def test_built_block_keeps_every_routed_instance(tmp_path):
    if not ROUTED.exists():
        if os.environ.get("GIGCAP_LAYOUT") == "1":
            pytest.fail(f"{ROUTED} is missing although GIGCAP_LAYOUT=1")
        pytest.skip(f"{ROUTED} is not built (make sarlogic; GIGCAP_LAYOUT=1 makes its absence a failure)")
    code, out, cells = generate(tmp_path, netlist=ROUTED, kit=sarlogic.kit_netlist())
    assert code == 0
    routed = len(re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", ROUTED.read_text(), re.M))
    assert len(instances(out.read_text())) == routed == json.loads(cells.read_text())["cells"]
