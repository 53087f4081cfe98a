"""Netlist reader tests"""

from pathlib import Path

import pytest

from icduo import netlist

CASES = Path(__file__).parent / "cases"


def expect_error(name, line, *fragments, cell=None):
    path = CASES / name
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.read(path, cell)
    message = str(caught.value)
    print(f"  {message}")
    assert message.startswith(f"{path}:{line}: ")
    for fragment in fragments:
        assert fragment in message
    return message


# Good netlist

def test_good():
    path = CASES / "good.spice"
    print(f"reading {path.name}")
    cell = netlist.read(path)
    assert cell.name == "good"
    assert cell.path == path
    assert cell.ports == ["IN", "PRE", "DIS", "OUT", "VDD", "VSS"]
    assert cell.nets == ["DIS", "IN", "OUT", "PRE", "VDD", "VSS", "n1"]

    devices = {device.name: device for device in cell.devices}
    assert list(devices) == ["M1", "M2", "M3T", "M4"]
    for device in cell.devices:
        print(f"  {device.name} {device.kind} w={device.w} l={device.l} "
              f"ng={device.ng} m={device.m} line {device.line}")

    print("checking pins, models and sizes")
    first = devices["M1"]
    assert (first.drain, first.gate, first.source, first.bulk) == ("OUT", "PRE", "VDD", "VDD")
    assert first.kind == "pmos" and first.model == "sg13_lv_pmos"
    assert (first.w, first.l, first.ng, first.m, first.line) == (0.84, 0.13, 1, 1, 11)

    print("checking suffixes: 7.4e-7, 130n, 1480n, 0.00074m, 1.3e-7")
    assert (devices["M2"].w, devices["M2"].l) == (0.74, 0.13)
    assert (devices["M4"].w, devices["M4"].l, devices["M4"].m) == (0.74, 0.13, 2)

    print("checking continuation lines and fingers")
    joined = devices["M3T"]
    assert joined.kind == "nmos" and joined.line == 14
    assert (joined.w, joined.ng, joined.finger_w) == (1.48, 2, 0.74)


def test_other_cell():
    print("reading inv_x1 from good.spice")
    cell = netlist.read(CASES / "good.spice", "inv_x1")
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert [device.w for device in cell.devices] == [1.12, 0.74]


# Broken netlists

def test_garbled():
    print("reading garbled.spice")
    expect_error("garbled.spice", 4, "this line is not spice")


def test_unknown_model():
    print("reading unknown_model.spice")
    expect_error("unknown_model.spice", 4, "sg13_hv_nmos")


def test_missing_subckt():
    print("reading good.spice for a cell it does not hold")
    expect_error("good.spice", 0, "nosuch", cell="nosuch")


def test_missing_file():
    print("reading a file that does not exist")
    expect_error("nosuch.spice", 0)


@pytest.mark.parametrize("name, line, fragment", [
    ("wrong_nodes.spice", 2, "XM1 OUT IN VDD sg13_lv_pmos"),
    ("bad_value.spice", 3, "w=0.74x"),
    ("no_ends.spice", 1, ".ends"),
    ("duplicate.spice", 3, "XM1"),
    ("zero_width.spice", 3, "w is not positive"),
    ("no_multiplier.spice", 2, "m is missing"),
])
def test_broken(name, line, fragment):
    print(f"reading {name}")
    expect_error(name, line, fragment)

