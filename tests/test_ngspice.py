"""ngspice runner tests"""

import os
from pathlib import Path

import pytest

from icduo.measure import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = """resistor divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
echo "half_v = $&half"
.endc
.end
"""


def expect_error(function, *fragments):
    with pytest.raises(ngspice.NgspiceError) as caught:
        function()
    print(f"  {caught.value}")
    for fragment in fragments:
        assert fragment in str(caught.value)


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n", encoding="utf-8")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def write_deck(tmp_path, text=DECK):
    path = tmp_path / "divider.sp"
    path.write_text(text, encoding="utf-8")
    return path


def test_run(tmp_path):
    print("a divider runs in its own folder with one thread and keeps its log")
    folder = tmp_path / "run"
    log = ngspice.run(write_deck(tmp_path), folder)
    assert ngspice.read_figures(log, ["half_v"], ngspice.NgspiceError) == {"half_v": 0.5}
    assert (folder / "divider.log").read_text(encoding="utf-8") == log
    assert "set num_threads=1" in (folder / ".spiceinit").read_text(encoding="utf-8")


def test_error_line(tmp_path):
    print("a deck with an unknown model fails although ngspice exits with 0")
    deck = write_deck(tmp_path, DECK.replace("R2 b 0 1k", "M1 b a 0 0 nomodel"))
    expect_error(lambda: ngspice.run(deck, tmp_path / "run"), "ngspice reported")


def test_exit_code(tmp_path, monkeypatch):
    print("an ngspice that prints a clean log and exits with 3 fails")
    fake_ngspice(tmp_path, monkeypatch, "echo 'half_v = 0.5'\nexit 3")
    expect_error(lambda: ngspice.run(write_deck(tmp_path), tmp_path / "run"), "exited with 3")


def test_time_out(tmp_path, monkeypatch):
    print("an ngspice that runs past its time-out fails")
    fake_ngspice(tmp_path, monkeypatch, "sleep 5")
    expect_error(lambda: ngspice.run(write_deck(tmp_path), tmp_path / "run", timeout=1),
                 "within 1 s")


def test_no_ngspice(tmp_path, monkeypatch):
    print("a path without ngspice fails")
    monkeypatch.setenv("PATH", str(tmp_path))
    expect_error(lambda: ngspice.run(write_deck(tmp_path), tmp_path / "run"), "did not run")


def test_no_kit(tmp_path, monkeypatch):
    print("a PDK_ROOT without ihp-sg13g2 fails")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    expect_error(lambda: ngspice.run(write_deck(tmp_path), tmp_path / "run"), "PDK_ROOT")


def test_stage_deck(tmp_path):
    print("a staged deck keeps its title first and includes the given files after it")
    staged = ngspice.stage_deck(write_deck(tmp_path), tmp_path / "run", [tmp_path / "h.spice"],
                                name="run.sp")
    lines = staged.read_text(encoding="utf-8").splitlines()
    assert lines[0] == "resistor divider"
    assert lines[1] == f'.include "{tmp_path / "h.spice"}"'
    assert lines[2:] == DECK.splitlines()[1:]


def test_corners():
    print("the locked corners are tt at 1.2 V, 27 C and ss at 1.08 V, 125 C")
    found = {corner.name: corner for corner in ngspice.corners()}
    assert found["tt"] == ngspice.Corner("tt", "mos_tt", 1.2, 27)
    assert found["ss"] == ngspice.Corner("ss", "mos_ss", 1.08, 125)
    assert ".lib cornerMOSlv.lib mos_ss\n.param vdd=1.08\n.temp 125\n" in ngspice.header(found["ss"])


def test_garbled_corners(tmp_path):
    print("a limits file without corners fails")
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n', encoding="utf-8")
    expect_error(lambda: ngspice.corners(path), "no corners")


def test_spec_rows():
    print("the energy rows of the locked limits, by figure name without the bench")
    rows = ngspice.spec_rows("energy")
    assert rows["nsddl_ratio_matched"]["min"] == 10
    assert all(not name.startswith("energy.") for name in rows)
    assert not set(rows) & set(ngspice.spec_rows("phases"))


@pytest.mark.parametrize("text", ['kind = "cells"\n', "[[spec]\n", '[[spec]]\nname = "x"\n'])
def test_garbled_spec_rows(tmp_path, text):
    print(f"a limits file {text!r} gives no rows")
    path = tmp_path / "limits.toml"
    path.write_text(text, encoding="utf-8")
    expect_error(lambda: ngspice.spec_rows("energy", path), "no spec rows")


def test_missing_spec_rows(tmp_path):
    expect_error(lambda: ngspice.spec_rows("energy", tmp_path / "limits.toml"), "no spec rows")


@pytest.mark.parametrize("row, value, inside", [
    ({"min": 10}, 10.001, True), ({"min": 10}, 9.999, False),
    ({"max": 0.91}, 0.909, True), ({"max": 0.91}, 0.911, False),
    ({"min": 1, "max": 2}, 0.999, False), ({"min": 1, "max": 2}, 2.001, False),
])
def test_within(row, value, inside):
    print(f"{value} against {row}")
    assert ngspice.within(row, value) == inside


def test_ic_on_missing_net(tmp_path):
    print("an .ic on a net that the circuit lacks voids the run, although ngspice goes on")
    deck = write_deck(tmp_path, DECK.replace(".control", ".ic v(x1.b)=0.2\n.control"))
    expect_error(lambda: ngspice.run(deck, tmp_path / "run"), "non-existent node")


def write_netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text, encoding="utf-8")
    return path


def test_subckt_ports(tmp_path):
    print("the ports of a .subckt split over lines come in order, without its parameters")
    path = write_netlist(tmp_path, "* cells\n.subckt other A Y\n.ends\n"
                                   ".SUBCKT inv A\n+ Y VDD VSS w=1u\nM1 Y A VSS VSS n\n.ends inv\n")
    assert ngspice.subckt_ports(path, "inv") == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("case, text, fragment", [
    ("no such .subckt", ".subckt other A Y\n.ends\n", "0 .subckt inv"),
    ("the .subckt twice", ".subckt inv A Y\n.ends\n.subckt inv A Y\n.ends\n", "2 .subckt inv"),
    ("no .ends", ".subckt inv A Y\nM1 Y A 0 0 n\n", "no .ends"),
])
def test_bad_subckt(tmp_path, case, text, fragment):
    print(f"a netlist with {case} fails")
    expect_error(lambda: ngspice.subckt_ports(write_netlist(tmp_path, text), "inv"), fragment)


def test_unreadable_netlist(tmp_path):
    print("a netlist that does not exist fails")
    expect_error(lambda: ngspice.subckt_ports(tmp_path / "absent.spice", "inv"), "cannot be read")
