import os
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from gigcap.generators import levelshift, sar10, sarlogic
from test_netlist import HDL21_PYTHON, PORTS as COMPARATOR_PORTS, ROOT

BUILT = ROOT / "build" / "netlists"
TOP_PORTS = ("VIN CLK START PD D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 EOC VDDA VDDD VSS").split()
CDAC_PORTS = ["MSB", "LSB", *(f"P{bit}" for bit in range(9, -1, -1)), "PT", "MSBINITN", "LSBINIT", "VDDA", "VSS"]
SWITCH_PORTS = ["VIN", "TRACK", *(f"PLATE{bit}" for bit in range(9, -1, -1)), *(f"P{bit}" for bit in range(9, -1, -1)),
                "PT", "VDDA", "VSS"]
LOGIC_PORTS = [*sarlogic.PORTS, *sarlogic.SUPPLIES]


def stubs(folder, logic="sarlogic", **changed):
    """Netlists that hold only the .subckt line of each cell, which is all that the generator reads."""
    ports = {"comparator": COMPARATOR_PORTS, "cdac": CDAC_PORTS, "switches": SWITCH_PORTS,
             "levelshift": list(levelshift.PORTS), logic: LOGIC_PORTS} | changed
    for cell, names in ports.items():
        (folder / f"{cell}.spice").write_text(f"* stub\n.subckt {cell} {' '.join(names)}\n.ends {cell}\n")
    return folder


def generate(cells, out, *extra):
    if not HDL21_PYTHON.exists():
        pytest.fail(f"{HDL21_PYTHON} is missing, run make setup")
    return subprocess.run([str(HDL21_PYTHON), "-m", "gigcap.generators.sar10", "--cells", str(cells), "--out", str(out),
                           *extra], cwd=ROOT, capture_output=True, text=True, timeout=120)


def parse(text, cells):
    """Top ports and, for every instance, its cell and {cell port: net}."""
    top, instances = None, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        if words[0].lower() == ".subckt":
            assert top is None, "more than one .subckt"
            top = words[1:]
            continue
        assert words[0].startswith("x"), f"unexpected card: {line}"
        assert not any("=" in word for word in words), f"parameter on {words[0]}: {line}"
        cell, nodes = words[-1], words[1:-1]
        assert len(nodes) == len(cells[cell]), f"{words[0]} has {len(nodes)} nodes for {len(cells[cell])} ports"
        instances[words[0]] = (cell, dict(zip(cells[cell], nodes)))
    return top, instances


def check_top(text, name, logic):
    cells = {"comparator": COMPARATOR_PORTS, "cdac": CDAC_PORTS, "switches": SWITCH_PORTS,
             "levelshift": list(levelshift.PORTS), logic: LOGIC_PORTS}
    top, instances = parse(text, cells)
    assert top[0] == name and top[1:] == TOP_PORTS
    assert Counter(cell for cell, _ in instances.values()) == Counter(list(cells))

    pins = Counter(net for _, wiring in instances.values() for net in wiring.values())
    inner = [net for net in pins if net not in TOP_PORTS]
    assert len({net.lower() for net in pins}) == len(pins), "two nets differ only in case"
    # the LSB node leaves cdac only so that benches can probe it
    assert [net for net in inner if pins[net] < 2] == ["lsb"]
    assert not [port for port in TOP_PORTS if pins[port] == 0]

    wired = {cell: wiring for cell, wiring in instances.values()}
    comparator, cdac, shifter, logic_pins, plates = (wired["comparator"], wired["cdac"], wired["levelshift"],
                                                      wired[logic], wired["switches"])
    assert comparator["IN"] == cdac["MSB"] and comparator["OUT"] == logic_pins["comp"]
    for port in ("AZN", "EN", "ENN"):
        assert comparator[port] == shifter[port]
    for port in ("MSBINITN", "LSBINIT"):
        assert cdac[port] == shifter[port]
    assert plates["TRACK"] == shifter["TRACK"] and shifter["TRACK_IN"] == logic_pins["track"]
    assert plates["TRACK"] != shifter["TRACK_IN"]
    for bit in range(10):
        assert plates[f"PLATE{bit}"] == shifter[f"PLATE{bit}"]
        assert shifter[f"PLATE{bit}_IN"] == logic_pins[f"plate[{bit}]"]
        assert plates[f"P{bit}"] == cdac[f"P{bit}"]
        assert logic_pins[f"d[{bit}]"] == f"D{bit}"
    assert plates["PT"] == cdac["PT"] and plates["VIN"] == "VIN"
    for line in ("comp_en", "az", "msb_hold", "lsb_reset"):
        assert shifter[f"{line.upper()}_IN"] == logic_pins[line]
    assert (logic_pins["clk"], logic_pins["start"], logic_pins["pd"], logic_pins["eoc"]) == ("CLK", "START", "PD", "EOC")
    assert logic_pins["VDD"] == "VDDD" and comparator["VDDD"] == "VDDD" and shifter["VDDD"] == "VDDD"
    for cell, wiring in wired.items():
        assert wiring["VSS"] == "VSS"
        assert wiring.get("VDDA", "VDDA") == "VDDA"


@pytest.mark.parametrize("logic, name", [("sarlogic", "sar10"), ("sarlogic_gates", "sar10_gates")])
def test_top_wiring_from_stub_cells(tmp_path, logic, name):
    out = tmp_path / f"{name}.spice"
    done = generate(stubs(tmp_path, logic), out, "--logic", logic, "--name", name)
    assert done.returncode == 0, done.stderr
    check_top(out.read_text(), name, logic)


def test_cell_with_a_port_the_top_does_not_wire_fails(tmp_path):
    out = tmp_path / "sar10.spice"
    out.write_text("stale")
    done = generate(stubs(tmp_path, comparator=[*COMPARATOR_PORTS[:-1], "VBIAS", "VSS"]), out)
    assert done.returncode == 1 and "comparator" in done.stderr and "VBIAS" in done.stderr
    assert not out.exists()


def test_cell_that_lacks_a_port_fails(tmp_path):
    done = generate(stubs(tmp_path, switches=[port for port in SWITCH_PORTS if port != "PT"]), tmp_path / "sar10.spice")
    assert done.returncode == 1 and "PT" in done.stderr


def test_missing_cell_netlist_fails(tmp_path):
    stubs(tmp_path)
    (tmp_path / "levelshift.spice").unlink()
    done = generate(tmp_path, tmp_path / "sar10.spice")
    assert done.returncode == 1 and "levelshift.spice" in done.stderr


def test_wiring_tables_cover_the_generators_own_ports():
    assert list(sar10.CELLS["levelshift"][1]) == list(levelshift.PORTS)
    assert list(sar10.CELLS["switches"][1]) == SWITCH_PORTS
    assert sorted(sar10.LOGIC) == sorted(LOGIC_PORTS)


@pytest.mark.parametrize("logic, name", [("sarlogic", "sar10"), ("sarlogic_gates", "sar10_gates")])
def test_built_top(logic, name):
    path = BUILT / f"{name}.spice"
    if not path.exists():
        if os.environ.get("GIGCAP_LAYOUT") == "1":
            pytest.fail(f"{path} is missing although GIGCAP_LAYOUT=1")
        pytest.skip(f"{path} is not built (make netlists; GIGCAP_LAYOUT=1 makes its absence a failure)")
    for cell, ports in {"comparator": COMPARATOR_PORTS, "cdac": CDAC_PORTS, "switches": SWITCH_PORTS,
                        "levelshift": list(levelshift.PORTS), logic: LOGIC_PORTS}.items():
        assert sar10.subckt_ports(BUILT / f"{cell}.spice", cell) == ports
    check_top(path.read_text(), name, logic)
