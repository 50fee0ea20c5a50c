import pytest

from gigcap import parasitics
from gigcap.parasitics import ParasiticsError


def netlist(tmp_path, text):
    path = tmp_path / "cdac.spice"
    path.write_text(text)
    return path


def test_bridge_size_from_its_line(tmp_path):
    path = netlist(tmp_path, "xcbridge MSB LSB cap_cmim w=20.2u l=21.69u\n")
    assert parasitics.bridge_of(path) == {"w": 20.2, "l": 21.69}


def test_bridge_dummies_are_passed_over(tmp_path):
    path = netlist(tmp_path, "xcbridge_dummy_0 VSS VSS cap_cmim w=5u l=6u\n"
                             "XCBRIDGE MSB LSB cap_cmim w=20.2u l=21.69u\n")
    assert parasitics.bridge_of(path) == {"w": 20.2, "l": 21.69}


def test_netlist_without_a_bridge_fails(tmp_path):
    path = netlist(tmp_path, "xcbridge_dummy_0 VSS VSS cap_cmim w=20.2u l=21.69u\n")
    with pytest.raises(ParasiticsError, match="no bridge capacitor"):
        parasitics.bridge_of(path)


@pytest.mark.parametrize("line", ["xcbridge MSB LSB cap_cmim w=20.2u", "xcbridge MSB LSB cap_cmim w=20.2u l=wide"])
def test_garbled_bridge_line_fails(tmp_path, line):
    with pytest.raises(ParasiticsError):
        parasitics.bridge_of(netlist(tmp_path, line + "\n"))
