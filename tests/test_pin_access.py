"""OpenROAD pin access of the cell LEF views"""

from pathlib import Path

import pytest

from icduo.measure import access

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "pin_access"
CELLS = ["dnor_x1", "nsddl_ph", "owddl_and2", "wddl_or2"]


def built_lefs():
    lefs = [ROOT / "build" / "lef" / f"{cell}.lef" for cell in CELLS]
    missing = [str(lef) for lef in lefs if not lef.is_file()]
    assert not missing, f"run make first: missing {', '.join(missing)}"
    return lefs


def test_every_pin_reachable(tmp_path):
    counts = access.access(built_lefs(), tmp_path)
    for cell in CELLS:
        pins = sorted({pin for (inst, pin) in counts if inst.startswith(cell + "_")})
        print(f"{cell}: {' '.join(pins)} reachable in {' '.join(access.ORIENTATIONS)}")
    assert len(counts) == 4 * sum(len(access.macro_pins(lef)[2]) for lef in built_lefs())


def test_walled_pin_fails(tmp_path):
    with pytest.raises(access.AccessError, match="RESET_B") as error:
        access.access([CASES / "nsddl_ph_boxed.lef"], tmp_path)
    print(f"nsddl_ph of commit 86fc850: {error.value}")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(access.AccessError, match="no such LEF"):
        access.access([tmp_path / "absent.lef"], tmp_path)


def test_lef_without_macro_fails(tmp_path):
    lef = tmp_path / "garbled.lef"
    lef.write_text("VERSION 5.8 ;\nPIN A\nEND A\n")
    with pytest.raises(access.AccessError, match="no MACRO"):
        access.access([lef], tmp_path)


def test_report_lines_checked(tmp_path):
    cells = [("cellx", 2400, ["A"])]
    report = tmp_path / "access.txt"
    report.write_text("".join(f"cellx_{orient} A 2\n" for orient in access.ORIENTATIONS))
    assert access.parse(report, cells)[("cellx_R0", "A")] == 2

    # A garbled count and a missing orientation fail
    report.write_text("cellx_R0 A two\n")
    with pytest.raises(access.AccessError, match="cannot read"):
        access.parse(report, cells)
    report.write_text("cellx_R0 A 1\n")
    with pytest.raises(access.AccessError, match="no line for cellx_MX A"):
        access.parse(report, cells)


def test_without_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(access.AccessError, match="openroad is not on the PATH"):
        access.access([CASES / "nsddl_ph_boxed.lef"], tmp_path)
